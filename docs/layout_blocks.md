# Block layouts from the netlist (whirlo/layout/block.py)

`ptat_bias`, `rms_det`, `rms_sense`, `amp_loop`, `valid`, `xo_boost`, `xo_chirp` and `trim_sw` are drawn by one generator (block.py, plans resolved in block_plan.py) from their netlist files and a
floorplan (`PLAN`) in their own module; a new cell needs only a module of the same shape and an entry in
`whirlo/layout/catalog.py` (`BLOCKS`).

```python
PLAN = [Band(bottom=["XR1@8", "[XM1:2", "XM2:2", "XM2:2", "XM1:2]"], top=["XB1", "XB2"], caps=["XC1"])]
def mycell(name="mycell", faults=None): return block("mycell", PLAN, name, faults)
```

| entry | meaning |
|---|---|
| `XM1` | the whole device, sizes from the netlist (fingers = nf x m; fingers wider than 5 um cut equally) |
| `XM1:2` | one of 2 equal parts (fingers split; a single finger cut in width); must appear twice |
| `[XM1` / `XM1]` | a dummy gate (the device's L) left / right of it |
| `XR1@8` | a resistor as 8 equal segments (even); `XR1+XR2@8` a series chain as one serpentine |
| `XIE/XMN` | a transistor of a logic-cell instance (lg_inv, lg_nor2, lg_inv_ll, lg_nor2_ll are expanded, LVS flattens them) |
| `caps=[...]` | MiMs of the band, left to right from `cap_x`, which must lie right of the band's rows (capm.10; ValueError otherwise) |
| `Band(caps=[...])` | a band of caps only: nothing under the plates but the band's met2 tracks (capm.10 clean) |
| `caps_over=True` | the band's MiMs are placed after all bands, anywhere over the block's height that covers their two tracks of this band (a cap taller than its band, e.g. xo_boost's 40 x 40 um CR) |

Band: bottom row (nfets, resistors, pnp) on a VSS p-tap rail, or pfets on VDD/VSS rails as in a top row, a channel of met2 tracks reached by met1 stubs,
a top row mirrored (pfets in one nwell with VDD and VSS rails, or nfets). A pfet row's n-tap rail is its pfets'
bulk net: VDD, or a switched supply (xo_chirp's ring on VDDR) for a row of its own; a row mixing two bulk nets
raises ValueError (it would need two wells). Nets in several bands join on met1
spine columns left of the bands; ports leave on met2 at the left edge. Under a MiM only li/met1/met2 are
drawn; each cap connects in the gap on its right (bottom plate: met3 tab + via2; top plate: met4 strap to a
via3/via2 stack capm.11 clear of both caps). Every netlist device must be drawn exactly once (else
ValueError). `faults={"XM2": {"w": 2.0}}`, `{"XR1": {"l": 60}}`, `{"XMC": {"drop": "D"}}` plant LVS faults.

Finger width: fingers wider than 5 um are cut (rows stay low); `block(..., finger_max={"XCT": 7.5})` lets a
MOS capacitor keep wider fingers (fewer contact strips per area), up to the primitive's tap-distance limit.

Wide nets: `block(cell, plan, name, faults, currents={"XMB": 1.1e-3, ...})` gives MOS devices their
current (A, the larger of DC and RMS). Each part's drain and source then leave on risers and stubs as
wide as the current needs, with via1 arrays, its S bus widened and a source on the body net given a
riser of its own (the tap rail carries no device current); tracks, spine columns and pins of the nets
are sized from the currents each band's track and the spine carry (whirlo/layout/flows.py; a port's pin
goes to the band where most of its current is, so the least crosses bands; a net that is no port must
balance, else ValueError). Figures (whirlo/layout/em.py): met1/met2 0.65 mA/um, the open_pdks estimate
(the kit states no electromigration rule); a via1 cut is credited with a line of its own side (0.098 mA).
Too few cuts, a drain plate narrower than its line, or a line wider than 3 um (wide-metal spacing not
drawn) raise ValueError.

Outline contract (all blocks of this owner, `tests/test_layout_block.py`): one prBoundary, the substrate
labelled VSS on a p-tap, pins on met1/met2 at the boundary. `ptat_bias`, `amp_loop`, `valid` and `xo_boost` draw
nothing above met2 (their capacitors are MOS capacitors), so the top level may place them under the cap
bank's MiMs; `rms_det` keeps six MiMs (CS CP CR2 CQ2 for ratio and linearity, DS DV
where a MOS capacitor would cost more area or couple VDD ripple), in two bands of caps only at its bottom
edge with nothing under them but met2 tracks: no shape straddles a plate (capm.10,
whirlo/verify/capm_straddle.py), and nothing else of the cell is above met2. `rms_sense` (the coupler CS CP) does the same with one band of caps at its bottom edge; `xo_chirp` puts
its MiMs (the ring's XC1-XC3, the hand-over delay's XCD) in the white space right of a band's rows
(`Band(bottom=..., top=..., caps=[...], cap_x=...)`: nothing under them but the band's met2 tracks; the
generator refuses a `cap_x` that reaches the rows).

Matched pairs over several rows: `valid` draws its comparator pair (W 40 L 2 nf 20 per side) as quarters
of 5 fingers, one quarter of each side per row over four rows (its first two bands, `PAIR_ROWS`: A B / B A h /
B A / A B), so the sides share one centroid and each has two upright and two mirrored quarters; the cell is
40.5 x 61.1 um (2476 um^2), narrow enough for plate C2P (48.5 um less 2 PAD), where the pair in one band
of two rows made it 67.4 x 41.3 um.

LVS note: the kit's netgen setup adds parallel MOS widths (`parallel {w add}`), so LVS checks the total W of
parallel fingers, not the finger width itself; the generator takes finger widths from the netlist.
