# Top cell floorplan: every bank plate on a VSS bottom, circuit islands under the plates

`whirlo_xo16m` (whirlo/layout/whirlo_xo16m.py) places the blocks with the channel router (channels.py,
top_floor.py). The load bank is two netlist cells:

- **cap_bank** (netlist/cap_bank.spice, drawn by cap_bank.py / cap_bank_draw.py): eight plates, each one
  cap_mim_m3_1 with its met3 bottom plate on VSS: C1a, C1b (top XIN), C2P (top XOUT, C2's fixed part) and
  T0..T4 (tops NT0..NT4, trim bit k = 2^k LSB). Every plate is drawn whole, with a 2.12 um strip on its top
  or bottom edge that holds its two drops: the top net (met4 tongue, a met3 pad capm.11 clear of the plate,
  2 x 2 via3 / via2, met2 pin) and VSS (a tab of the bottom plate, via2 capm.8 clear, met2 pin).
- **trim_sw** (netlist/trim_sw.spice, drawn by the block generator, trim_sw.py): bit k joins NTk to XOUT by
  a transmission gate (nfet_01v8_lvt 2.52 um * 2^k, pfet_01v8 5.04 um * 2^k, gate inverter lg_inv) with a
  500 kohm bleed XOUT-NTk. 52.2 x 38.1 um, nothing above met2.

Both are generated from the spec by `python -m whirlo.layout.cap_bank netlist` (with netlist/xo_load.spice,
the two together as the benches instantiate them).

## Why the switches moved to the top plate

With the switches on the bottom plates, the trim units' met3 was on NTk, swinging with XOUT when a bit is
open: nothing could lie under them. With every bottom plate on VSS the whole bank (21.7k um2 of capm) is
VSS met3 that shields what lies under it.

The switch now sits between XOUT (0.4-0.65 V DC, up to 1.1 Vpp at low codes) and the plate. An nfet_01v8
there opens above ~0.8 V at 1.62 V (body effect), so the gate is an lvt nfet (the DC level and below) with
a pfet (the crest). Sized for at most the old switch's Ron at XOUT's DC level (tests/test_trim_sw.py, bench
tb_trim_sw): Ron of bit 4 at 0.4 / 0.6 V is 24.6 / 32.3 ohm (tt), 45.9 / 71.2 (ss 125 C 1.62 V), 15.3 / 18.0
(ff -40 C 1.98 V) against the old 58.5 / 95.1 / 39.1; w Ron C of bit 4 (1/(w C) = 956 ohm) 0.034 / 0.074 /
0.019. Closed at full swing (0.3 and 0.55 V on XOUT) the bit's C stays within 1.0 % of its small-signal value
and its loss below the old switch's (bit Q 12-15 at ss 125 C, 26 at tt, 63-94 at ff -40 C). At ss -40 C
1.62 V (not a ci corner) the gap between the nfet's and the pfet's conduction reaches 0.8-1.0 V: a closed bit
loses ~7 % of its C at 0.3 V swing on a 0.6 V DC level (a trim gain error, the same for every bit, so no
monotonicity loss), ~0 % on a 0.45 V DC level (probe runs during sizing, not a test).

An open bit's plate floats behind the gate's junctions (n+ to VSS, p+ in the VDD n-well: it cannot leave
the rails by more than a diode). The bleed holds it at XOUT's DC level (tau <= 5.2 us, so the plate is there
long before the code is applied after start-up and a closing bit makes no charge-sharing step on XOUT);
measured: settled within 2 mV after 30 us from 0 V, ripple 2 mV (T4) to 45 mV (T0) with 0.55 V on XOUT, inside
the rails. Cost: the open gates add 62-68 fF to XOUT (spec c_dev_xout_f 0.2 -> 0.25 pF), the bleeds 2 uS each.

One plate per bit instead of 2^k units: the plates are sized for the kit's nominal edge term dw (C = Ca (W +
dw)(H + dw)); at the dw corners (0.055 / 0.245 um) a plate's edge term differs from 2^k units' by Ca dw (W +
H) per plate, the worst step error is 0.048 LSB (at the 15 -> 16 carry, high dw corner, 0.048 at the low one
since T3 is 46 um tall; 0.039 with the plates' earlier, squarer shapes; limit 0.5 LSB in cap_bank_plan.dnl_errors). MiM mismatch (sw_mm_cmim 0.47 % um / sqrt(area)) is < 0.1 fF per plate.

## Plates as frames, islands under them

A frame (frames.py) is a plate's capm footprint plus its strip; its islands sit PAD inside the plate, every
pin carried on met2 to the frame's edge (capm.10: only met2 and above cross a plate edge; an island must draw
nothing above met2). The plate's two drop pins sit on the strip edge clear of the islands' pins that cross
it. The router sees a frame as a block with met2 pins. After placement the plates are drawn flat into the
top cell (top_canopy.draw_bank); netgen flattens the reference's cap_bank instance.

| plate | W x H um | top | islands | why |
|---|---|---|---|---|
| C1b | 70.1 x 78.5 | XIN | amp_loop, ptat_bias | quiet analog, slow nodes |
| C1a | 49.9 x 46 | XIN | xo_core | its gate is XIN |
| C2P | 45.6 x 84.5 | XOUT | valid | comparator, switches once |
| T4 | 61.3 x 84.5 | NT4 | xo_boost | off in steady state |
| T3 | 56.2 x 46 | NT3 | trim_sw | static gates, beside the plates they switch |
| T2, T1, T0 | 20.8 x 62, 10.3 x 62, 13.3 x 24 | NT2..NT0 | - | |

Plate heights (PLATE_H) are chosen for the rows: T4 and C2P as tall as their row (84.5 um, C1b 78.5), as
narrow as their islands allow (boost 57.9 um + 2 PAD in 61.3; valid 40.5 x 61.1 um + 2 PAD in 45.6 x 84.5,
its pair over four rows since the pair grew to W 40 L 2 per side), T3 as tall as C1a (46 um: trim_sw 52.2 um
+ 2 PAD in 56.2), T2 over T1 as tall as the top row, T0 under xo_ctrl (its strip at the bottom) beside trim_sw. T4's strip is at its bottom: NT4 (a
2 um track) drops straight into the channel of trim_sw's row, off the trunk. Each
plate keeps its capacitance (its width follows), so netlist/cap_bank.spice changes only in W and L.

Outside the plates: rms_det and rms_sense (their MiM strips), xo_chirp (the ring's MiMs) and squarer
(their MiMs), xo_ctrl (met3). Noise: an island couples to no plate top through the VSS sheet; still, the
squarer (CLK, the one 16 MHz digital edge) sits at the top edge on the detector's stack (both mirrored,
their pins on the V channel they share with T2/T1), CLK leaving along the die's top channel; beside it are
the chirp cell (static after the hand-over: its ring stopped behind its header, every driver off), the
trim plate T2 and the detector's device rows, and no XIN plate. rms_sense (the readback, test only) sits
in the bottom row between trim_sw and C1a.

Mirrored islands (FLIP_X: valid, trim_sw) put their pins on their frame's right edge, so one V channel
serves them and the next block's left-edge pins (C2P with C1b, T3 with rms_sense); stubs from both sides
at one height fix their tracks' order (top_floor._untangle).

Floorplan (whirlo_xo16m.FLOOR), rows top to bottom:

| row | slots left to right | height um |
|---|---|---|
| 0 | xo_chirp; squarer over rms_det (mirrored); T2 over T1 | 128.4 |
| 1 | T4 (boost); C2P (valid, mirrored); C1b (loop, bias) | 86.6 |
| 2 | xo_ctrl over T0; T3 (trim_sw, mirrored); rms_sense; C1a (core) | 48.1 |

**Adding a block**: under a plate, name it in `CANOPY` (it must fit: width + 2 PAD, stacked heights + 2 PAD
+ gaps; top pins only on the first and bottom pins only on the last of a stack, and none on the strip's side
where they would meet the drops); elsewhere, name it in `FLOOR`. A plate's shape is PLATE_H (and C1_SPLIT)
in cap_bank_plan.py: its width follows from its capacitance.

## Parasitics (tests/test_cap_bank.py)

Magic's C extraction adds 84.03 aF/um^2 of met4-over-met3 overlap across every MiM plate (the MiM layers are
in a plane of their own in sky130A.tech); whirlo/verify/mim_overlap.py takes it out. What is left of the
standalone bank (drops, strips, sheet links, the C1a-C1b bridge) is XIN +0.025 pF, XOUT +0.013 pF at code 0
(spec c_bank_*_par_f; 0.040 / 0.357 pF with the old body); extracted LSB 0.651 pF. The top's routing from the
plates' drops to trim_sw and the amplifier is not in these.

## Area

| | um^2 |
|---|---|
| plates' frames (capm 21 651, with islands boost 3928, loop 2829, trim_sw 1984, valid 2476, core 1399, bias 1169) | 22 345 |
| not under a plate: xo_chirp 9587, rms_det 7227, rms_sense 1895, squarer 1410, xo_ctrl 86 | 20 205 |
| footprints | 42 550 |
| die (199.8 x 301.3 um) | 60 212 (0.0602 mm^2; 0.0611 with C2P 48.5 x 79.4 and T3 61.5 x 42; 0.0801 before the area work) |

Where the rest goes: channels ~14k um^2 (the trunk 11.7 um wide, H channels 35 um in all across the die,
V channels 10-25 um per row) and ~5k of row slack. Nets of an H channel whose tracks do not overlap share a
row (top_floor.share, with the block generator's assign_rows: facing stubs keep their order): H2 20.3 ->
16.6 um, H1 11.2 -> 10.3 um. A V track falls into the channel below its row when the
rest of its net lies below (the detector's DET, REF, REFV go straight down to the loop and valid: neither
the trunk nor the top channel carries them).

The 0.04 mm^2 row is not met. What blocks it: the plates alone are 22.3k um^2 (their capacitance), and the
blocks that carry MiMs of their own cannot lie under a plate (capm over capm, capm.10): xo_chirp, rms_det,
rms_sense and squarer, 20.1k um^2 of footprint, of which only ~3.8k is their MiMs. The plates' free room
(21.7k of capm less 13.8k of islands, ~7.9k, in pieces) cannot take them whole. Even perfect packing of
today's footprints is 42.6k before any routing.
