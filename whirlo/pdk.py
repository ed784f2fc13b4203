"""The one place where the process kit and the external tools are found.

Nothing here runs at import; call the functions. A missing kit or tool raises ToolError naming it.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path


class ToolError(RuntimeError):
    """A required process kit file or external program is missing."""


def pdk_root() -> Path:
    """Return $PDK_ROOT (the folder holding sky130A), or raise ToolError."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set: export PDK_ROOT to the folder that holds sky130A")
    path = Path(root)
    if not path.is_dir():
        raise ToolError(f"PDK_ROOT={root} is not a folder")
    return path


def pdk_name() -> str:
    """Return the kit variant name ($PDK, default sky130A)."""
    return os.environ.get("PDK", "sky130A")


def pdk_path(*parts: str) -> Path:
    """Return a path inside the kit ($PDK_ROOT/$PDK/...), raising ToolError if it does not exist."""
    path = pdk_root() / pdk_name()
    path = path.joinpath(*parts)
    if not path.exists():
        raise ToolError(f"process kit file missing: $PDK_ROOT/{pdk_name()}/{'/'.join(parts)}")
    return path


def tool(name: str) -> str:
    """Return the full path of an external program on PATH, or raise ToolError naming it."""
    found = shutil.which(name)
    if found is None:
        raise ToolError(f"required tool '{name}' is not on PATH")
    return found


def repo_root() -> Path:
    """Return the repository's top folder."""
    return Path(__file__).resolve().parent.parent


def build_dir(*parts: str) -> Path:
    """Return (and create) a folder under build/, where every generated file goes."""
    path = repo_root().joinpath("build", *parts)
    path.mkdir(parents=True, exist_ok=True)
    return path
