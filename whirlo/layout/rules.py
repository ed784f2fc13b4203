"""SKY130 layout rules and GDS layer numbers used by the Whirlo generators.

Every value is in micrometres and cites its rule id from the SkyWater periphery rules as the kit's
decks check them ($PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc and the drc section of
libs.tech/magic/sky130A.tech). Where the two decks differ the stricter (Magic) value is used and noted.
Generators import names from here; they never type a rule value themselves.
"""
from __future__ import annotations

# ---- manufacturing grid ------------------------------------------------------------------------
GRID = 0.005                      # x.1b: every vertex on the 5 nm grid

# ---- GDS layer/datatype (libs.tech/klayout/tech/sky130A.lyp = magic calma section) -------------
DRAW = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "hvtp": (78, 44), "capm": (89, 44), "cap2m": (97, 44), "rpm": (86, 20), "urpm": (79, 20), "poly_res": (66, 13),
    "pnp_id": (82, 44), "pr_boundary": (235, 4),
}
LABEL = {"nwell": (64, 5), "poly": (66, 5), "li1": (67, 5), "met1": (68, 5), "met2": (69, 5),
         "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"nwell": (64, 16), "poly": (66, 16), "li1": (67, 16), "met1": (68, 16), "met2": (69, 16),
       "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}
SUB_PIN = (122, 16)               # substrate pin shape (Magic reads it as the substrate port)
SUB_TEXT = (64, 59)               # substrate label text

# ---- diffusion / tap / wells ---------------------------------------------------------------------
DIFF_MIN_W = 0.15                 # difftap.1
FET_MIN_W = 0.42                  # difftap.2 (Magic: nfet_01v8 needs w >= 0.42, else special_nfet)
DIFF_SPACE = 0.27                 # difftap.3 (diff/tap to diff/tap)
NWELL_ENC_PDIFF = 0.18            # difftap.8
NWELL_SPACE_NDIFF = 0.34          # difftap.9
NWELL_ENC_NTAP = 0.18             # difftap.10
NWELL_SPACE_PTAP = 0.13           # difftap.11
NWELL_MIN_W = 0.84                # nwell.1
NWELL_SPACE = 1.27                # nwell.2a
LU_TAP_DIST = 15.0                # LU.2 / LU.3: any diff within 15 um of a tap of the other type
SDM_ENC_DIFF = 0.125              # nsd.5a / psd.5a: implant enclosure of diff and tap
SDM_MIN_W = 0.38                  # nsdm.2 / psdm.2
SDM_SPACE = 0.38                  # nsdm.1 / psdm.1

# ---- poly ----------------------------------------------------------------------------------------
POLY_MIN_W = 0.15                 # poly.1a (also minimum L of nfet/pfet_01v8)
POLY_SPACE = 0.21                 # poly.2
POLY_DIFF_SPACE = 0.075           # poly.4
POLY_TAP_SPACE = 0.055            # poly.5
DIFF_EXT_GATE = 0.25              # poly.7: diffusion overhang of the gate
POLY_ENDCAP = 0.13                # poly.8: poly overhang of the gate

# ---- licon / li ----------------------------------------------------------------------------------
LICON = 0.17                      # licon.1
LICON_SPACE = 0.17                # licon.2
DIFF_ENC_LICON = 0.04             # licon.5a
DIFF_ENC_LICON_1DIR = 0.06        # licon.5c (two opposite sides)
TAP_ENC_LICON_1DIR = 0.12         # licon.7 (two opposite sides)
POLY_ENC_LICON = 0.05             # licon.8
POLY_ENC_LICON_1DIR = 0.08        # licon.8a (two opposite sides)
LICON_GATE_SPACE = 0.055          # licon.11
POLY_LICON_DIFF_SPACE = 0.19      # licon.14
POLY_LICON_PDIFF_SPACE = 0.235   # licon.9 + psdm.5a (Magic): poly licon to P+ diffusion
NPC_ENC_POLY_LICON = 0.10         # licon.15
NPC_DIFF_LICON_SPACE = 0.09       # licon.4 (npc to licon on diff) and npc to gate
NPC_MIN_W = 0.27                  # npc.1
LI_MIN_W = 0.17                   # li.1
LI_SPACE = 0.17                   # li.3
LI_ENC_LICON_1DIR = 0.08          # li.5 (two adjacent sides)
LI_MIN_AREA = 0.0561              # li.6

# ---- metals and cuts -----------------------------------------------------------------------------
MCON = 0.17                       # ct.1
MCON_SPACE = 0.19                 # ct.2
M1_ENC_MCON = 0.03                # m1.4
M1_ENC_MCON_1DIR = 0.06           # m1.5 (two adjacent sides)
M1_MIN_W = 0.14                   # m1.1
M1_SPACE = 0.14                   # m1.2
M1_MIN_AREA = 0.083               # m1.6
VIA1 = 0.15                       # via.1a
VIA1_SPACE = 0.17                 # via.2
M1_ENC_VIA1 = 0.055               # via.4a
M1_ENC_VIA1_1DIR = 0.085          # via.5a
M2_ENC_VIA1 = 0.055               # m2.4
M2_ENC_VIA1_1DIR = 0.085          # m2.5
M2_MIN_W = 0.14                   # m2.1
M2_SPACE = 0.14                   # m2.2
M2_MIN_AREA = 0.0676              # m2.6
VIA2 = 0.20                       # via2.1a
VIA2_SPACE = 0.20                 # via2.2
M2_ENC_VIA2 = 0.04                # via2.4
M2_ENC_VIA2_1DIR = 0.085          # via2.4a
M3_ENC_VIA2 = 0.065               # m3.4
M3_ENC_VIA2_1DIR = 0.085          # via2.5
M3_MIN_W = 0.30                   # m3.1
M3_SPACE = 0.30                   # m3.2
M3_MIN_AREA = 0.24                # m3.6
VIA3 = 0.20                       # via3.1
VIA3_SPACE = 0.20                 # via3.2
M3_ENC_VIA3 = 0.06                # via3.4
M3_ENC_VIA3_1DIR = 0.09           # via3.5
M4_ENC_VIA3 = 0.065               # m4.3
M4_MIN_W = 0.30                   # m4.1
M4_SPACE = 0.30                   # m4.2
M4_MIN_AREA = 0.24                # m4.4a

# ---- threshold implant ---------------------------------------------------------------------------
LVTN_ENC_GATE = 0.18              # lvtn.4b
LVTN_MIN_W = 0.38                 # lvtn.1a

# ---- MiM capacitor (cap_mim_m3_1) ----------------------------------------------------------------
CAPM_MIN_W = 1.0                  # capm.1
CAPM_2A_SPACE = 0.84              # capm.2a (capm to capm, shared bottom plate)
CAPM_2B_SPACE = 1.2               # capm.2b (bottom plate to bottom plate)
M3_ENC_CAPM = 0.14                # capm.3
CAPM_ENC_VIA3 = 0.14              # capm.4
CAPM_VIA3_SPACE = 0.14            # capm.5
CAPM_VIA2_SPACE = 0.10           # capm.8 (capm to via2)
CAPM_M3_SPACE = 1.34              # capm.11 (Magic 1.34; KLayout 0.5)

# ---- precision poly resistor (res_xhigh_po) ------------------------------------------------------
RES_LICON_W = 0.19                # licon.1b: resistor contact slot width
RES_LICON_L = 2.0                 # licon.1c: resistor contact slot length
RES_LICON_SPACE = 0.35            # licon.2b: slot to slot
RES_HEAD_L = 2.16                 # licon.1c + li.5: poly contact head length (Magic "extend xpc 2160")
RES_HEAD_ENC_LICON = 0.08         # li.5 / licon.8a: head encloses the slot
RES_W_ALLOWED = (0.35, 0.69, 1.41, 2.85, 5.73)   # discrete widths with kit models (_0p35 ...)
URPM_ENC_POLY = 0.20              # rpm.3: urpm enclosure of the resistor poly
URPM_SPACE = 0.84                # urpm.2
URPM_MIN_W = 1.27                 # urpm.1a
NPC_ENC_RES = 0.095               # npc enclosure of the resistor poly (Magic cifoutput)
PSDM_ENC_RES = 0.11               # psdm enclosure of the resistor poly (Magic cifoutput)
RES_RES_SPACE = 0.21             # poly.2 (Magic): precision resistor to precision resistor
RES_DIFF_SPACE = 0.48             # poly.9: resistor to diffusion/tap
RES_NDIFF_SPACE = 0.525           # rpm.3 + rpm.6 + nsd.5a: resistor to N+ diffusion

# ---- vertical pnp (pnp_05v5_W3p40L3p40) ----------------------------------------------------------
PNP_EMITTER = 3.40                # kit device size: emitter p+ diff square (a = 11.56 um^2 recognised)

# ---- met4 / met5 --------------------------------------------------------------------------------------
M4_WIDE_SPACE = 0.40              # m4.5ab: spacing of met4 wider than 3 um
M5_SPACE = 1.60                   # m5.2
