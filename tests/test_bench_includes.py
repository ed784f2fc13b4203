"""Every subcircuit that a bench deck instantiates (directly or inside the netlists it includes) is defined by
a file the deck includes: a deck that lacks an include fails here in milliseconds instead of after a
simulator start in CI (tb_startup_fullq lacked trim_sw and rms_sense after the bank split). Kit devices
(sky130_fd_pr__*) come from the model include and are not checked. The planted case: a deck with one include
removed is reported."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from whirlo.pdk import repo_root

ROOT = repo_root()
INCLUDE = re.compile(r"^\.include\s+\{NETLIST\}/(\S+)", re.I)
TOP = "whirlo_xo16m"
CRYSTAL = "crystal"


def _words(text: str) -> list[list[str]]:
    """Instance lines (X...) as word lists, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return [l.split() for l in joined.splitlines() if l[:1] in ("X", "x")]


def _master(words: list[str]) -> str:
    """The subcircuit name of an instance line: the last word that is no parameter."""
    return [w for w in words[1:] if "=" not in w][-1]


def missing(deck: str) -> set[str]:
    """Subcircuits used by the deck text (and its included netlists) that no included file defines."""
    files = [m.group(1).replace("{TOP}", TOP) for l in deck.splitlines() if (m := INCLUDE.match(l.strip()))]
    texts = [deck] + [(ROOT / "netlist" / f).read_text() for f in files if (ROOT / "netlist" / f).exists()]
    defined = {m.lower() for t in texts for m in re.findall(r"^\.subckt\s+(\S+)", t, re.I | re.M)}
    if re.search(r"^\.include\s+\{CRYSTAL\}", deck, re.I | re.M):
        defined.add(CRYSTAL)      # the bench writes the BVD model of subcircuit `crystal` (whirlo/benches/common.py)
    used = {_master(w).lower() for t in texts for w in _words(t)}
    return {u for u in used if not u.startswith("sky130_fd_pr__") and "{" not in u} - defined


DECKS = sorted((ROOT / "bench").glob("*.spice"))


@pytest.mark.parametrize("deck", DECKS, ids=[d.stem for d in DECKS])
def test_deck_includes_every_subcircuit(deck: Path):
    assert not missing(deck.read_text()), f"{deck.name} lacks includes for {sorted(missing(deck.read_text()))}"


def test_a_missing_include_is_found():
    deck = (ROOT / "bench" / "tb_startup_fullq.spice").read_text()
    cut = deck.replace(".include {NETLIST}/trim_sw.spice\n", "")
    assert cut != deck
    assert missing(cut) == {"trim_sw"}
