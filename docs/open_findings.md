# Open findings (measured, not yet fixed)

Short report of what the ci-corner runs of 2026-12-16 showed failing or fragile, with the numbers, so
that the next change starts from them. Rows and corners as in spec/spec.toml and spec/corners.toml.

## 1. Area row: 0.0602 mm2 against <= 0.04 mm2
The top cell is 199.8 x 301.3 um (whirlo/layout/whirlo_xo16m.py; docs/layout_top.md). Adding up the
footprints alone gives 0.0426 mm2, before any channels:
- load-bank plates (frames) 22.4k um2, fixed by C1, C2 and the trim;
- four blocks that carry their own MiMs and so cannot sit under a plate: xo_chirp 9587 um2, rms_det 7227,
  rms_sense 1895, squarer 1410.

To meet the row, those blocks have to be split (MiMs in a cell of their own, devices under the plates'
free room, ~8.8k um2 in scattered pieces), or their MiMs turned into MOS capacitors with a C(V) bench over
PVT. Either way it is a netlist change.

## 2. VALID threshold under mismatch (vxin_valid_pp, 20 seeds of tt_mm, CI static form)
- Mean 0.354 Vpp, sigma 0.064 Vpp; range 0.257 (seed 13) to 0.445 (seed 16); 11 of 20 seeds fall outside
  0.30-0.40 Vpp (a strict xfail in tests/test_mc.py).
- Per die, the regulated swing stays at least 0.117 Vpp above that die's own threshold, so VALID asserts
  on every seed.
- The comparator now contributes 1.06 mV (netlist/valid.spice). What remains is the detector replicas,
  DET0 - REFV sigma 5.05 mV, against a window of about +/-4 mV of offset (per-device budget in the header
  of netlist/rms_det.spice).
- Modelling: the kit draws mismatch once per instance with sigma ~ 1/sqrt(W L mult). Our m > 1 devices
  carry no `mult=`, so an array gets the mismatch of a single unit, sqrt(m) too much. Adding `mult=<m>`
  where `m=` is given is the kit's own convention (its xschem symbols emit both).

## 3. Swing excursion on a supply step at ff/-40C/1.98V (tb_linestep)
- Before the comparator resize (commit 1d817a3): VALID fell for 0.74 us at 117.1 us, on the second
  1.98 -> 1.62 V step (1 us edge), with XIN at 0.56 Vpp. XIN then overshot to 0.66 Vpp: a 15.1 %
  excursion.
- On the resized comparator (final tree, one run at ff/-40C): VALID does not drop (0). The swing
  excursion is still 11.7 % against the 10 % row, so the row fails.
- tt and ss/125C/1.62V (before the resize) pass: 0 drops, 7.99 % and 9.63 %.
- The loop's recovery from a supply step at cold and fast is what to work on: amp_loop's gain and
  bandwidth, and the filters CF1-3, which are referenced to VDD.

## 4. t_valid against the brief
Whole-top full-Q runs: 250.6 / 271.3 / 261.0 us at tt / ss 125 C 1.62 V / ff -40 C 1.98 V. That is within
the 500 us row but 0.2-8.5 % above the brief's 250 us. The core start-up run (CI's short form) predicts
180 us at tt: it leaves out the bias start-up and the loop (ratio 1.39).

## 5. Simulation cost
- The whole top (~300 kit devices) costs ~13 s of one core per simulated us at tt (one ngspice thread).
  The extracted top costs about 10x that.
- Full-Q start-up to VALID: ~1-2 h per corner on a loaded host.
- Enable cycles (290 us): ~1.5-2 h.
- On extraction, these benches are out of reach of a session. Post-layout sign-off of the transient rows
  needs a reduced extracted netlist (fingers merged, R networks reduced) or the block-extracted form.
