"""Verdict types of the planted-fault run (whirlo/faults.py): one check's outcome on one design, a check's
catch (clean control against the planted copy) and a fault's printed line."""
from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Outcome:
    """One check on one design: did it pass, the measured figure (nan = never / none) and a short text."""
    check: str
    passed: bool
    value: float = math.nan
    text: str = ""


@dataclass
class Catch:
    """One check of a fault: the clean control and the planted outcome (or the error that stopped it)."""
    clean: Outcome
    fault: Outcome | None
    excess: Callable[[float], float] | None = None    # distance beyond the limit, for known failing rows
    error: str = ""

    @property
    def caught(self) -> bool:
        if self.error or self.fault is None or self.fault.passed:
            return False
        if self.clean.passed:
            return True
        return self.excess is not None and self.excess(self.fault.value) > self.excess(self.clean.value)

    def line(self) -> str:
        if self.error:
            return f"{self.clean.check} ERROR ({self.error})"
        verdict = "FAIL" if not self.fault.passed else "pass"
        note = "" if self.clean.passed else " [clean fails too]"
        return f"{self.clean.check} {verdict} ({self.fault.text}; clean {self.clean.text}){note}"


@dataclass
class Result:
    """A fault's line: what was planted, its checks, checks still to be added (named, not run)."""
    name: str
    planted: str
    catches: list[Catch] = field(default_factory=list)
    pending: list[str] = field(default_factory=list)

    @property
    def caught(self) -> bool:
        return bool(self.catches) and all(c.caught for c in self.catches)

    def line(self) -> str:
        checks = "; ".join(c.line() for c in self.catches)
        todo = f"; not yet run: {', '.join(self.pending)}" if self.pending else ""
        return f"{self.name}: {self.planted} | {checks}{todo} | {'CAUGHT' if self.caught else 'ESCAPED'}"
