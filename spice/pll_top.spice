* gatherclock top level
* Included by the loop decks; not a sign-off cell, because a listed parent hides its children's layout.
* The logic drives band, fine, prop, msel, s, en and fast through kit buf_2 cells of its own.

.subckt pll_top ref out early fb clk_ref
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop_w0 prop_w1 prop_w2 prop_w3 prop_up msel s0 s1 en fast vdd vss

* bias and oscillator
Xbias en fast iref_dco iref_dac vdd vss bias
Xdco en fast iref_dco iref_dac band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop_w0 prop_w1 prop_w2 prop_w3 prop_up ck0 ck1 ck2 vdd vss dco_core

* feedback path
Xdiv ck1 msel s0 s1 fb vdd vss divider
Xpd ref fb early clk_ref vdd vss bbpd

* output buffer
Xout ck0 out vdd vss outbuf

* spare phase load
* ck2 drives a copy of the buffer's first stage into the gates of a copy of its second stage,
* which is all of the buffer that a tap sees, so that ck0 and ck2 carry the same load. A whole
* spare buffer into 50 fF did the same and burned about 0.45 mW.
XSPAREN1 spare_n1 ck2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XSPAREP1 spare_n1 ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XSPAREN2 spare_n2 spare_n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPAREP2 spare_n2 spare_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Cw_spare_n1 spare_n1 vss 1f
Cw_spare_n2 spare_n2 vss 1f

* supply decoupling, 40 MIM units of 30 um x 30 um (about 72 pF)
* 72 pF against the 1 nH bond wire puts the rail resonance near 600 MHz, below the output band.
Xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=40 m=40

* wire loads between blocks
Cw_iref_dco iref_dco vss 10f
Cw_iref_dac iref_dac vss 10f
Cw_ck1 ck1 vss 8f
Cw_ck0 ck0 vss 8f
* the dummy sits beside the output buffer, so ck2 has ck0's route
Cw_ck2 ck2 vss 8f
Cw_fb fb vss 6f
Cw_clk_ref clk_ref vss 10f
Cw_early early vss 4f
.ends pll_top
