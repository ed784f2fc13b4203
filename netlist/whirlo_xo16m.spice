* whirlo_xo16m: 16 MHz Pierce crystal oscillator, top cell.
*
* Ports: VDD VSS supplies (1.62-1.98 V); XIN XOUT crystal pins; EN enable (high = run);
*        TRIM0..TRIM4 load trim code (binary, TRIM0 = LSB, on XOUT); CLK clock output; VALID clock-valid.
*
* Signal flow: ptat_bias (PBIAS/NBIAS unit mirrors, power-down by EN) feeds every block. xo_core is the NMOS
* Pierce amplifier whose PMOS source gate VBP is driven by amp_loop, which holds the rms_det sensing output
* DET on its replica REF (regulated XIN swing ~0.6 Vpp). valid compares DET with the lower replica REFV and
* gives VALID; xo_ctrl turns the boost (xo_boost) off once VALID is high and only then applies the trim
* code to trim_sw, whose switches join cap_bank's trim plates (tops NT0..NT4) to XOUT (start-up runs at
* code 0, the reduced start-up load); every cap_bank plate has its bottom on VSS. xo_kick gives the crystal the
* enable-edge kick. squarer turns XOUT into CLK.
* Trim readback (test only): rms_sense on XOUT gives DETO, an internal test node (not a pin: the pin list
* stays as issued). Silicon reads DETO - DET, which rises once per trim code step (XOUT swing ~ C1/C2 with
* XIN regulated), through a probe pad on DETO and DET on the test die; a production part would route both
* to a future analog test mux. bench/tb_readback.spice measures it for all 32 codes.
.subckt whirlo_xo16m VDD VSS XIN XOUT EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK VALID
Xbias VDD VSS EN PBIAS NBIAS ptat_bias
Xdet VDD VSS PBIAS XIN DET REF REFV rms_det
Xloop VDD VSS EN PBIAS NBIAS DET REF VBP amp_loop
Xvalid VDD VSS EN PBIAS NBIAS DET REFV VALR valid
Xctrl EN VALID TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ENB BOOST G0 G1 G2 G3 G4 VDD VSS xo_ctrl
Xcore XIN XOUT VBP EN VDD VSS xo_core
Xboost XIN XOUT BOOST NBIAS VDD VSS xo_boost
Xchirp XIN XOUT EN PBIAS VALR VALID VDD VSS xo_chirp
Xbank XIN XOUT NT0 NT1 NT2 NT3 NT4 VSS cap_bank
Xtsw XOUT G0 G1 G2 G3 G4 NT0 NT1 NT2 NT3 NT4 VDD VSS trim_sw
Xsq VDD VSS EN XOUT CLK squarer
Xdeto VDD VSS PBIAS XOUT DETO rms_sense
.ends whirlo_xo16m
