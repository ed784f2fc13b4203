"""Benches as code: each module builds its ngspice jobs for one corner and turns their results into rows.

A bench module defines
    NAME: str                                   the bench name (tb_startup, tb_negres, ...)
    def jobs(ctx: Context) -> list[Job]         the decks to run at one corner
    def rows(ctx: Context, results) -> list[Measurement]   pure measurement of the results
whirlo.flow runs every (bench, corner) job in parallel and writes the rows.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from whirlo.corners import Corner


@dataclass(frozen=True)
class Context:
    """Where and how a bench runs: the corner, the netlist folder and its kind (schematic|extracted)."""

    corner: Corner
    netlist_dir: Path
    netlist_kind: str = "schematic"
    short: bool = True            # CI form (short transients); False for sign-off runs

    def name(self, bench: str, suffix: str = "") -> str:
        """Unique run-folder name for a job of this bench at this corner."""
        extra = f"_{suffix}" if suffix else ""
        return f"{bench}{extra}_{self.netlist_kind[:3]}_{self.corner.tag}"

    def base_params(self) -> dict:
        """Placeholders every deck gets: the netlist folder (the corner's TEMP/VDD go through Job)."""
        return {"NETLIST": self.netlist_dir}
