"""Verification wrappers: KLayout and Magic DRC, Magic extraction, netgen LVS (one tool per file)."""
