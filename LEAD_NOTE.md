# Note from the lead (08:50) — act on it, never commit this file (no `git add -A`)
The full top cell whirlo_xo16m is on main (whirlo/layout/whirlo_xo16m.py; DRC 0/0, LVS match; 0.0775 mm2, the
area work continues in another helper), with the cap_bank split (cap_bank_plan/cap_bank_draw), the capm.10
straddle check (whirlo/verify/capm_straddle.py), plant_short/plant_open helpers in the top generator and the
LEF. Run `git merge main` at your next convenient step and build on the top where your task says so.

## Addendum (09:35): Magic over-counts MiM load
Helper "top2" (now on main, `git merge main`) found that Magic's C extraction adds metal4-over-metal3 area
capacitance (84 aF/um2) across every MiM plate, because the tech file puts the MiM layer in a plane of its own:
+0.28 pF on a 56 x 60 plate that is not physical (the top plate sits between the metals, tied to met4). It wrote
whirlo/verify/mim_overlap.py to remove the term from an extracted netlist; real bank wiring is XIN +0.040 pF,
XOUT +0.357 pF at code 0. Your +0.70/+0.90 pF figures are mostly this artefact: verify it independently
(e.g. extract a lone MiM and compare with the model's carea/cperim) and use one correction (reuse
mim_overlap.py, do not write a second) in the post-layout netlist and in pex_report.
# Note from the lead (11:35) — never commit this file
main moved: top layout + plates-only bank work, MiM-free valid/xo_boost (MOS caps), MC benches (make mc), views pin test. Run git merge main at a convenient step.
