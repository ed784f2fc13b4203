* tb_valid: clock-valid flag from a 16 MHz XIN sine through the real ptat_bias + rms_det into valid.
* Placeholders: MODELS NETLIST TEMP VDD (whirlo.sim).
* XIN = 0.6 V + (VPP/2) sin(2 pi 16 MHz t); v(vpp) is the ideal swing in V peak-peak, stepped and ramped:
*    0 -  1 us  EN low, 0.50 Vpp          (VALID must stay low while EN is low)
*    1 - 24 us  EN high, no swing         (bias, detector start and blanking (~20 us): VALID must stay low)
*   24 - 28 us  0.25 Vpp                  (below the valid band: low)
*   28 - 56 us  0.28 -> 0.44 Vpp ramp     (assert threshold; 5.9 mV/us: detector lag ~5 mV)
*   56 - 59 us  0.45 Vpp, 59 - 61 us 0.80 Vpp   (high)
*   61 - 89 us  0.42 -> 0.26 Vpp ramp     (deassert threshold; hysteresis = assert - deassert)
*   89 - 92 us  0.25 Vpp (low again), 92 - 96 us 0.60 Vpp (high), EN falls at 96 us (t_valid_off), to 98 us.
* Read windows and levels are in tests/test_valid.py.
* Written: val.raw with v(valid) v(vpp) v(en) v(det) v(refv) and v(x3.run) (high once the blanking is over).
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/ptat_bias.spice
.include {NETLIST}/rms_det.spice
.include {NETLIST}/valid.spice
.temp {TEMP}
VDD vdd 0 {VDD}
VEN en 0 pwl(0 0 1u 0 1.01u {VDD} 96u {VDD} 96.01u 0)
Vpp vpp 0 pwl(0 0.5 1u 0.5 1.01u 0 24u 0 24.01u 0.25 28u 0.25 29u 0.28 56u 0.44 56.01u 0.45 59u 0.45
+ 59.01u 0.8 61u 0.8 62u 0.42 89u 0.26 89.01u 0.25 92u 0.25 92.01u 0.6)
Bx xin 0 v = 0.6 + 0.5*v(vpp)*sin(6.283185307e6*16*time)
X1 vdd 0 en pb nb ptat_bias
X2 vdd 0 pb xin det ref refv rms_det
X3 vdd 0 en pb nb det refv valid valid
.control
tran 2n 98u
write val.raw v(valid) v(vpp) v(en) v(det) v(refv) v(x3.run)
.endc
.end
