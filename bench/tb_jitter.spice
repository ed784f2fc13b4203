* tb_jitter: squarer driven by the regulated XOUT sine plus equivalent noise sources -> CLK period jitter.
*
* Drive: ideal 16 MHz sine of {AMP} V amplitude about {XDC} V (the regulated XOUT swing; an ideal sine is
* the oscillator's waveform apart from its noise, which is added explicitly:)
*   Vnsq  white trnoise in series with the squarer's XOUT pin: the squarer's own noise referred to its input,
*         density from tb_noise (whirlo.jitter.equivalent_white), NA {NSQ} V rms at step {DT} s;
*   Vna/Ra/Ca/Ea  the amplifier's noise at XOUT: white trnoise {NAMP} V rms at {DT} s through one RC pole
*         (Ra 1 kohm, Ca {CA} F) fitted to tb_noise's XOUT spectrum (whirlo.jitter.fit_single_pole).
* {NSQ} = {NAMP} = 0 gives the noiseless run (numerical period spread of the time step). {AMP} = 0 gives the
* static case: the squarer held at its trip point with only the noise sources (v(xsq.s1), v(nb) compared with
* tb_noise's integrated spectra).
* Time step: the trnoise samples set a breakpoint every {DT}; max step {DT}.
* Placeholders: {MODELS} {NETLIST} {TEMP} {VDD} {AMP} {XDC} {F0} (Hz) {NSQ} {NAMP} {DT} {CA} {SEED} {TSTOP}.
* Output: j.raw with v(clk), v(xsq.s1) (stage-1 output, the decision node) and v(nb) (amplifier noise).
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/squarer.spice
.temp {TEMP}
VDDS vdd 0 {VDD}
VEN en 0 {VDD}
Bs s0 0 v = {XDC} + {AMP} * sin(6.283185307179586 * {F0} * time)
Vnsq s1 s0 dc 0 trnoise({NSQ} {DT} 0 0)
Vna na 0 dc 0 trnoise({NAMP} {DT} 0 0)
Ra na nb 1k
Ca nb 0 {CA}
Ea xsq s1 nb 0 1
Xsq vdd 0 en xsq clk squarer
CL clk 0 50f
.control
setseed {SEED}
tran {DT} {TSTOP} 0 {DT}
write j.raw v(clk) v(xsq.s1) v(nb)
.endc
.end
