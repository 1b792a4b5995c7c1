* gatherclock top level
* Included by the loop decks; not a sign-off cell, because a listed parent hides its children's layout.
* The logic drives band, fine, prop, msel, s and en through kit buf_2 cells of its own.

.subckt pll_top ref out early fb clk_ref
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop_w0 prop_w1 prop_w2 prop_w3 prop_up msel s0 s1 en vdd vss

* bias and oscillator
Xbias en iref_dco iref_dac vdd vss bias
Xdco en iref_dco iref_dac band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop_w0 prop_w1 prop_w2 prop_w3 prop_up ck0 ck1 ck2 vdd vss dco_core

* feedback path
Xdiv ck1 msel s0 s1 fb vdd vss divider
Xpd ref fb early clk_ref vdd vss bbpd

* output and the spare phase
* ck2 carries a second output buffer into its own 50 fF so that the three taps see equal loads.
Xout ck0 out vdd vss outbuf
Xspare ck2 spare vdd vss outbuf
Cw_spare spare vss 50f

* supply decoupling, 40 MIM units of 30 um x 30 um (about 72 pF)
* 72 pF against the 1 nH bond wire puts the rail resonance near 600 MHz, below the output band.
Xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=40 m=40

* wire loads between blocks
Cw_iref_dco iref_dco vss 10f
Cw_iref_dac iref_dac vss 10f
Cw_ck1 ck1 vss 8f
Cw_ck0 ck0 vss 8f
Cw_fb fb vss 6f
Cw_clk_ref clk_ref vss 10f
Cw_early early vss 4f
.ends pll_top
