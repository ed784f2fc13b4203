# Whirlo

Whirlo is the reference oscillator for a duty-cycled radio transmitter on SKY130 (sky130A): a 16 MHz Pierce
crystal oscillator with a kick-start boost for fast start-up, amplitude regulation by an embedded RMS detector
(a capacitive coupler into a diode-connected nfet_01v8_lvt in weak inversion, after Pashaeifar's thesis, Ch. 3.5
and 6.4), a clock-valid flag from the same detector, and a 5-bit load-capacitor trim that the detector reads back.

## Two commands

```
make          # the main job: sizing, benches, layouts, checks, datasheet (stages that exist so far)
make test     # the tests (CI runs this through .ci/run)
```

Both install the Python packages they need (numpy, scipy, spicelib, gdstk, pytest, matplotlib) into the
machine's Python 3.11 first; the install is idempotent. They need `PDK_ROOT` set to the folder holding sky130A,
and ngspice, magic, netgen and klayout on PATH for the simulation and layout stages; a missing kit or tool
stops with an error that names it.

Other targets:

| target | what |
|---|---|
| `make sizing` | hand analysis: build/sizing.json and docs/sizing.md |
| `make sim` / `make corners` / `make corners-full` | every bench (whirlo/benches/) at typical, at the ci corners, or over all 45 PVT points; rows into build/results/rows.csv |
| `make mc` / `make mc-full` | Monte Carlo of mismatch (tb_mismatch), 20 / 60 fixed seeds: mean, sigma and worst seed per row |
| `make ci-flow` | ci corners + 20-seed MC, then the datasheet from those rows (fails on a row without value) and the checker |
| `make check` | hold build/results/rows.csv against the frozen table (`make check ROWS=tests/cases/rows_pass.csv` for the hand-written case) |
| `make layout` / `make drc` / `make lvs` | every cell drawn by whirlo/layout/ and the top cell whirlo_xo16m (whirlo/layout/whirlo_xo16m.py, channel-routed), KLayout + Magic DRC and netgen LVS, one line per cell; a top that lacks a block is marked PARTIAL and fails |
| `make area` | block areas and the area row from the top cell's prBoundary (written only when every block is drawn) |
| `make views` / `make datasheet` | symbol, Verilog model and LEF (from the complete top); docs/datasheet.md from the measured rows |
| `make faults` | planted faults (schematic and layout) with the checks that must catch each; one line per fault, exit 1 if any escaped |
| `make sim-benches` | long forms of the whole-top transients at tt, with their planted faults: full-Q start-up to VALID (tests/slow_tb_startup.py), 32-code readback, enable cycles, supply steps (tests/slow_tb_*.py); part of `make` |
| `make startup-corners` / `make chirp-range` | slower start-up checks (full-Q to VALID at the ci corners and max ESR; chirp range over all 45 corners) |
| `make pex` / `make pex-report` / `make postlayout` | Magic R+C extraction of every block and the top cell into build/pex/netlist/ (a netlist folder the benches run unchanged; capacitances rebuilt once from Magic's .ext, met4-over-MiM term removed); the crystal pins' loads, trim steps, C3, added loss and pulling from it beside the sizing table and the schematic; both plus the benches at the ci corners on it (rows of benches of the top `extracted`, of benches of blocks `block-extracted`), every row beside its schematic value |

## What CI runs and what it leaves to `make`

The whole top (~300 kit devices) costs about 13 s of one core per simulated microsecond in ngspice, and VALID
comes ~0.2 ms after EN with the full-Q crystal: a full-Q start-up of the top is hours of CPU. `make test` (CI)
therefore holds each row on its short form: t_valid predicted from the core start-up run (amplifier, chirp and
load with the full-Q crystal; whirlo/benches/core_startup.py), VALID and its thresholds on the valid cell's bench
through the real bias and detector, leakage on the top's disabled operating point, pushing from small-signal
decks, the readback's carry step, jitter at tt; `make` runs the whole-top transients at the ci corners
(`make corners`) and their long forms (`make sim-benches`). ngspice runs one thread per process
(`set num_threads=1` in the run folder's .spiceinit): this build's OpenMP otherwise spins two threads at full
load, and the benches already run one process per core.

## Folder map

| folder | what |
|---|---|
| spec/ | spec.toml: the one specification table (design values, rows with the brief's figure beside the frozen limit and the reason); crystals.toml: BVD crystal models with their sources |
| whirlo/ | Python package: pdk.py (kit and tool look-up), crystal.py, pierce.py (Vittoz equations), envelope.py (start-up model), sizing.py and sizing_report.py, spec.py and checker.py; sim, measurement, layout and verification modules |
| netlist/ | hand-written SPICE, one subcircuit per file, kit devices only |
| bench/ | ngspice decks, one per analysis (tb_negres, tb_startup, tb_detector, ...); ideal sources live only here |
| tests/ | pytest; cases/ holds inputs we wrote, fixtures/ inputs from elsewhere (with their source) |
| docs/ | sizing.md (generated by `make sizing`), datasheet.md (generated by `make datasheet`), layout notes, open_findings.md (what the last corner runs showed failing, with the numbers) |
| build/ | everything generated (git-ignored): sizing.json, models, raw files, GDS, reports |

## Packages

All named packages are served by PyPI and used as named (no replacements).
