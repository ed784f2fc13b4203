"""Layout generators: rules, drawing helpers and primitive cells (gdstk, um units)."""
