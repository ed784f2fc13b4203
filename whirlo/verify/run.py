"""Run an external tool as a subprocess in a build/ folder, with a clear error when it fails."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from whirlo.pdk import ToolError, tool


def run_tool(name: str, args: list[str], cwd: Path, log: Path, timeout: float = 600,
             env: dict | None = None) -> str:
    """Run `name args` with cwd (extra environment `env`), log stdout+stderr to `log`, return it.

    Raises ToolError if the program is missing, times out or exits non-zero.
    """
    exe = tool(name)
    try:
        proc = subprocess.run([exe, *args], cwd=cwd, capture_output=True, text=True, timeout=timeout,
                              env={**os.environ, **(env or {})})
    except subprocess.TimeoutExpired as err:
        raise ToolError(f"{name} timed out after {timeout} s (log {log})") from err
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise ToolError(f"{name} exited {proc.returncode}; see {log}:\n{text[-2000:]}")
    return text
