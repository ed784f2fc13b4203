* whirlo_xo16m with only the blocks whose layouts match their netlists today (tests/test_layout_top.py):
* the top generator and its router are held to LVS on this while rms_det, amp_loop and valid are redrawn
* (helper "cells"). Same ports and instance lines as netlist/whirlo_xo16m.spice, minus Xdet, Xloop, Xvalid.
.subckt whirlo_xo16m VDD VSS XIN XOUT EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK VALID
Xbias VDD VSS EN PBIAS NBIAS ptat_bias
Xctrl EN VALID TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ENB BOOST G0 G1 G2 G3 G4 VDD VSS xo_ctrl
Xcore XIN XOUT VBP EN VDD VSS xo_core
Xboost XIN XOUT BOOST NBIAS VDD VSS xo_boost
Xkick XIN XOUT EN ENB VDD VSS xo_kick
Xbank XIN XOUT G0 G1 G2 G3 G4 VSS cap_bank
Xsq VDD VSS EN XOUT CLK squarer
.ends whirlo_xo16m
