Output buffer duty cycle on the ring
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies through the package, with the top level's decoupling on the core
Vsup supply 0 {vdd}
Rsup supply supply_r 0.5
Lsup supply_r vdd 1n
Xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=40 m=40
Vcells cells 0 {vdd}
Rcells cells cells_r 0.5
Lcells cells_r vcell 1n
* The kit cells' rail needs damped decoupling too. Without it the bond wire rang with the
* enable buffer and dropped the enable in some mismatch samples, which stopped the ring.
Ccells vcell cells_decap 200p
Rcells_decap cells_decap 0 1

* Enable, high from the start through a buf_2
* The operating point then holds the settled bias, which took 150 ns to settle from a rising enable.
Ven en_source 0 {vdd}
Xen_buffer en_source 0 0 vcell vcell en sky130_fd_sc_hd__buf_2
Vfast fast_source 0 0
Xfast_buffer fast_source 0 0 vcell vcell fast sky130_fd_sc_hd__buf_2

* Codes: band 42 (101010), fine 140 (10001100), prop_w 4'b1000, prop_up 0, near 1187.5 MHz at tt
* The codes hold still through the run, so each is driven from a source through 50 ohm.
* With kit tie cells on the cells' rail, that rail swung from 1.3 to 2.9 V in some mismatch
* samples and the ring lost its oscillation.
Vband0 band0_source 0 {0*vdd}
Rband0 band0_source band0 50
Vband1 band1_source 0 {1*vdd}
Rband1 band1_source band1 50
Vband2 band2_source 0 {0*vdd}
Rband2 band2_source band2 50
Vband3 band3_source 0 {1*vdd}
Rband3 band3_source band3 50
Vband4 band4_source 0 {0*vdd}
Rband4 band4_source band4 50
Vband5 band5_source 0 {1*vdd}
Rband5 band5_source band5 50
Vfine0 fine0_source 0 {0*vdd}
Rfine0 fine0_source fine0 50
Vfine1 fine1_source 0 {0*vdd}
Rfine1 fine1_source fine1 50
Vfine2 fine2_source 0 {1*vdd}
Rfine2 fine2_source fine2 50
Vfine3 fine3_source 0 {1*vdd}
Rfine3 fine3_source fine3 50
Vfine4 fine4_source 0 {0*vdd}
Rfine4 fine4_source fine4 50
Vfine5 fine5_source 0 {0*vdd}
Rfine5 fine5_source fine5 50
Vfine6 fine6_source 0 {0*vdd}
Rfine6 fine6_source fine6 50
Vfine7 fine7_source 0 {1*vdd}
Rfine7 fine7_source fine7 50
Vprop_w0 prop_w0_source 0 {0*vdd}
Rprop_w0 prop_w0_source prop_w0 50
Vprop_w1 prop_w1_source 0 {0*vdd}
Rprop_w1 prop_w1_source prop_w1 50
Vprop_w2 prop_w2_source 0 {0*vdd}
Rprop_w2 prop_w2_source prop_w2 50
Vprop_w3 prop_w3_source 0 {1*vdd}
Rprop_w3 prop_w3_source prop_w3 50
Vprop_up prop_up_source 0 {0*vdd}
Rprop_up prop_up_source prop_up 50

* Bias and ring
Xbias en fast iref_dco iref_dac vdd 0 bias
Xdco en fast iref_dco iref_dac band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_w0 prop_w1 prop_w2 prop_w3 prop_up ck0 ck1 ck2 vdd 0 dco_core
Cw_iref_dco iref_dco 0 10f
Cw_iref_dac iref_dac 0 10f

* Output buffer into 50 fF, its supply current read through a 0 V source
Vbuffer_current buffer_supply vdd 0
Xout ck0 out buffer_supply 0 outbuf
Cw_ck0 ck0 0 8f
Cload out 0 50f

* Divider input stand-in, a kit inverter like the divider's own first stage
Xdivider_input ck1 0 0 vdd vdd divider_clock sky130_fd_sc_hd__inv_1
Cw_ck1 ck1 0 8f

* Spare phase, the first two stages' copy as on the top level
XSPAREN1 spare_n1 ck2 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XSPAREP1 spare_n1 ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XSPAREN2 spare_n2 spare_n1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPAREP2 spare_n2 spare_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Cw_spare_n1 spare_n1 0 1f
Cw_spare_n2 spare_n2 0 1f
Cw_ck2 ck2 0 8f

.ic v(xdco.node0)=0
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
tran 17p 65n 0 17p

* Save the output for the post command, which measures the duty cycle
* of every cycle from 35 ns, after the ring and its mirror node have settled
wrdata buffer_out.txt v(out) v(ck0) i(Vbuffer_current)
* CPU seconds of the analyses, for the CI's time table
rusage time
.endc
.end
