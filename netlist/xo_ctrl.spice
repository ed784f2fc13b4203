* xo_ctrl: enable, boost hand-over and trim gating.
* Ports: EN      enable input (high = run)
*        DETOK   amplitude-valid from the detector comparator (high = XIN swing above the valid level)
*        TRIM0..TRIM4  trim code inputs
*        ENB     complement of EN (kick hold switches, bias power-down)
*        BOOST   high while starting: EN and not DETOK (the boost ramps down once the swing is valid)
*        G0..G4  trim switch gates: TRIMk and not BOOST, so start-up sees code 0 (reduced start-up load,
*                docs/sizing.md) and the programmed code applies from hand-over on. Changing the load of
*                a running oscillator moves its frequency at once (the loop reactance changes), with no
*                amplitude step at XIN because C1 is not trimmed.
*        VDD VSS supplies
* When EN is low BOOST is low (no boost current, no fast-bias path), a rule of xo_boost.
.subckt xo_ctrl EN DETOK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ENB BOOST G0 G1 G2 G3 G4 VDD VSS
XIEN EN ENB VDD VSS lg_inv
XNB ENB DETOK BOOST VDD VSS lg_nor2
XIT0 TRIM0 tb0 VDD VSS lg_inv
XIT1 TRIM1 tb1 VDD VSS lg_inv
XIT2 TRIM2 tb2 VDD VSS lg_inv
XIT3 TRIM3 tb3 VDD VSS lg_inv
XIT4 TRIM4 tb4 VDD VSS lg_inv
XNG0 tb0 BOOST G0 VDD VSS lg_nor2
XNG1 tb1 BOOST G1 VDD VSS lg_nor2
XNG2 tb2 BOOST G2 VDD VSS lg_nor2
XNG3 tb3 BOOST G3 VDD VSS lg_nor2
XNG4 tb4 BOOST G4 VDD VSS lg_nor2
.ends xo_ctrl
