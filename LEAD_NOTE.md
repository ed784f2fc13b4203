# Note from the lead (08:50) — act on it, never commit this file (no `git add -A`)
The full top cell whirlo_xo16m is on main (whirlo/layout/whirlo_xo16m.py; DRC 0/0, LVS match; 0.0775 mm2, the
area work continues in another helper), with the cap_bank split (cap_bank_plan/cap_bank_draw), the capm.10
straddle check (whirlo/verify/capm_straddle.py), plant_short/plant_open helpers in the top generator and the
LEF. Run `git merge main` at your next convenient step and build on the top where your task says so.
