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

* Enable, high from the start through a buf_2
* The operating point then holds the settled bias, which took 150 ns to settle from a rising enable.
Ven en_source 0 {vdd}
Xen_buffer en_source 0 0 vcell vcell en sky130_fd_sc_hd__buf_2

* Codes: band 42 (101010), fine 140 (10001100), prop_w 2'b10, prop_up 0, near 1187.5 MHz at tt
* Each input takes the HI or the LO pin of its own tie cell (pins: VGND VNB VPB VPWR HI LO).
* Swap the two nets of a line to flip that bit.
Xtie_band0 0 0 vcell vcell open_band0 band0 sky130_fd_sc_hd__conb_1
Xtie_band1 0 0 vcell vcell band1 open_band1 sky130_fd_sc_hd__conb_1
Xtie_band2 0 0 vcell vcell open_band2 band2 sky130_fd_sc_hd__conb_1
Xtie_band3 0 0 vcell vcell band3 open_band3 sky130_fd_sc_hd__conb_1
Xtie_band4 0 0 vcell vcell open_band4 band4 sky130_fd_sc_hd__conb_1
Xtie_band5 0 0 vcell vcell band5 open_band5 sky130_fd_sc_hd__conb_1
Xtie_fine0 0 0 vcell vcell open_fine0 fine0 sky130_fd_sc_hd__conb_1
Xtie_fine1 0 0 vcell vcell open_fine1 fine1 sky130_fd_sc_hd__conb_1
Xtie_fine2 0 0 vcell vcell fine2 open_fine2 sky130_fd_sc_hd__conb_1
Xtie_fine3 0 0 vcell vcell fine3 open_fine3 sky130_fd_sc_hd__conb_1
Xtie_fine4 0 0 vcell vcell open_fine4 fine4 sky130_fd_sc_hd__conb_1
Xtie_fine5 0 0 vcell vcell open_fine5 fine5 sky130_fd_sc_hd__conb_1
Xtie_fine6 0 0 vcell vcell open_fine6 fine6 sky130_fd_sc_hd__conb_1
Xtie_fine7 0 0 vcell vcell fine7 open_fine7 sky130_fd_sc_hd__conb_1
Xtie_prop_w0 0 0 vcell vcell open_prop_w0 prop_w0 sky130_fd_sc_hd__conb_1
Xtie_prop_w1 0 0 vcell vcell prop_w1 open_prop_w1 sky130_fd_sc_hd__conb_1
Xtie_prop_up 0 0 vcell vcell open_prop_up prop_up sky130_fd_sc_hd__conb_1

* Bias and ring
Xbias en iref_dco iref_dac vdd 0 bias
Xdco en iref_dco iref_dac band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_w0 prop_w1 prop_up ck0 ck1 ck2 vdd 0 dco_core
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

* Spare phase, a second buffer into 50 fF as on the top level
Xspare ck2 spare vdd 0 outbuf
Cspare spare 0 50f

.ic v(xdco.node0)=0
.options method=trap
.control
set num_threads=1
set wr_singlescale
tran 17p 65n 0 17p

* Save the output for the post command, which measures the duty cycle
* of every cycle from 35 ns, after the ring and its mirror node have settled
wrdata buffer_out.txt v(out) v(ck0) i(Vbuffer_current)
.endc
.end
