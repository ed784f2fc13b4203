# Top cell floorplan: the load bank as a canopy over circuit islands

`whirlo_xo16m` (whirlo/layout/whirlo_xo16m.py) places the blocks with the channel router (channels.py,
top_floor.py). The load bank `cap_bank` has two parts:

- **body** (cap_bank_draw.py): the 5-bit trim as a 7 x 5 common-centroid array of one unit (the trim LSB,
  17.88 um), bit 0 in the centre, every bit's centroid on the centre, the 4 slots left over holding C2F
  units; one dummy segment (1 um wide, capm.6 aspect <= 20) beside every outer unit edge; the units'
  bottom plates reach met2 tracks under the units through a via2 tab (met2 may cross plate edges), the
  tracks land on met1 buses below the ring, the switches sit below the buses. All pins on met2 at the
  body's bottom edge. 139.9 x 112.3 um, 1.45 fF/um^2.
- **canopy** (cap_bank_canopy.py): C1 as plates C1a, C1b (top XIN) and the rest of C2's fixed part as
  C2P (top XOUT), 60 um tall, drawn whole (no ratio to hold), on one met3 VSS sheet. capm.12 (maximum
  plate area) and capm.6 (aspect ratio) have no published values; 20 is held as the aspect limit.

The top puts circuit islands under the canopy (top_canopy.py, frames.py): a frame is exactly one plate's
footprint; its blocks sit PAD inside, every pin carried on met2 to the frame edge (capm.10: only met2 and
above cross a plate edge; a block under a plate must draw nothing above met2: the plate's met3 bottom
plate, on VSS, lies over it and shields it). The router sees a frame as a block with met2 pins; the bank
is redrawn with its plates on the frames; straps: met3 VSS sheet to the body's ring frame, met4 C2P to the
XOUT drop, met4 C1 to the XIN drop; the canopy's VSS sheet also drops onto the amplifier's own VSS stub
below C2P (the load capacitors' ground current returns into the core's source).

**Adding a block**: under a plate, name it in `CANOPY` (it must fit: width + 2 PAD, stacked heights +
PAD + gaps; it may have top pins only as the first and bottom pins only as the last of a stack);
elsewhere, name it in `FLOOR`.

## Parasitics (tests/test_cap_bank.py)

Magic's C extraction adds 84.03 aF/um^2 of met4-over-met3 overlap across every MiM plate: the MiM layers
are in a plane of their own in sky130A.tech, so capm does not shield met3 from met4 there, although the
top plate lies between them and is tied to that met4. For the bank that is 0.65 pF on XIN and 0.32 pF
(XOUT-VSS) + 27 fF per trim unit on XOUT that are not there. whirlo/verify/mim_overlap.py takes the term
out; what is left is the bank's wiring: XIN +0.040 pF, XOUT +0.357 pF at code 0 (the off bits'
bottom-plate nodes in series with their units). Those two are spec design values (c_bank_*_par_f) that
the drawn MiM is reduced by. Post-layout benches on Magic's raw C extraction see ~1 pF too much load.

## Area

| | um^2 |
|---|---|
| bank body (trim array) | 15 710 |
| canopy plates (hold core 1 399, amp_loop 2 829, ptat_bias 1 169) | 10 200 |
| not under a plate: rms_det 5 789, xo_boost 4 026, xo_kick 3 696, valid 1 733, squarer 986, xo_ctrl 86 | 16 316 |
| footprints | 42 240 |
| die (241.1 x 283.1 um) | 68 263 (0.0683 mm^2, was 0.0775) |

The 0.04 mm^2 row is not met. Even with every block but the detector converted to MiM-free islands, the
islands (14.9k um^2) exceed the VSS-bottomed plate area (C1 + C2's fixed part, 10.2k um^2 here): ~5k
um^2 stay outside, footprints ~37k um^2, a die of ~43k um^2 even at 15 % channel overhead (38 % today). Closing the gap
needs more VSS-bottomed plate area to host islands: the trim switches moved to the top-plate (XOUT) side
(every trim unit's bottom plate then on VSS; bits 3 and 4 as large plates hosting ~48 um islands) or
less load capacitance. Both are circuit changes for the lead.
