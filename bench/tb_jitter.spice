* tb_jitter: squarer driven by the regulated XOUT sine plus its noise -> CLK period jitter.
*
* Drive: ideal 16 MHz sine of {AMP} V amplitude about {XDC} V (the regulated XOUT waveform apart from its
* noise; the crystal's full-Q motional arm is what makes it a clean sine) plus Vn, a PWL through noise samples
* every {DT} s drawn in Python with a fixed seed (whirlo.jitter.synthesize; trnoise is not reproducible):
*   the amplifier's noise at XOUT (tb_noise's spectrum) plus the squarer's own noise referred to its XOUT pin
*   as a white equivalent (whirlo.jitter.equivalent_white). Both add to the squarer's input voltage, so one
*   source in series with the pin carries their sum.
* The PWL is split into pieces of a few thousand points in series (whirlo.jitter.pwl_sources; vn is their
* sum): ngspice scans a PWL's points linearly at every load, so a single source of n points costs ~n^2.
* NOISE_SOURCES of all-zero samples gives the noiseless run (numerical period spread of the time step).
* {AMP} = 0 gives the static case: the squarer held at its trip point with only the noise (v(xsq.s1) and
* the injected vn compared with tb_noise's spectra).
* Time step: every PWL point is a breakpoint; max step {DT}. reltol 1e-4: at the default 1e-3 the noiseless
* CLK periods spread by 5.8 ps (truncation error on the fast CLK edges), at 1e-4 by 1.2 ps for 3 % more points.
* Placeholders: {MODELS} {NETLIST} {TEMP} {VDD} {AMP} {XDC} {F0} (Hz) {DT} {TSTOP} (s) and NOISE_SOURCES
* in braces (the series sources from node xsq to node s0; the name is not braced here, as it spans lines).
* Output: j.raw with v(clk), v(xsq.s1) (stage-1 output, the decision node) and vn (injected noise, V).
.include {MODELS}
.include {NETLIST}/lg_inv.spice
.include {NETLIST}/lg_nor2.spice
.include {NETLIST}/squarer.spice
.temp {TEMP}
VDDS vdd 0 {VDD}
VEN en 0 {VDD}
Bs s0 0 v = {XDC} + {AMP} * sin(6.283185307179586 * {F0} * time)
{NOISE_SOURCES}
Xsq vdd 0 en xsq clk squarer
CL clk 0 50f
.options reltol=1e-4
.control
tran {DT} {TSTOP} 0 {DT}
let vn = v(xsq) - v(s0)
write j.raw v(clk) v(xsq.s1) vn
.endc
.end
