* gc_logic co-simulation subcircuit

* Compiled model path, written by scripts/build_cosim.sh
.include $ROOT/build/cosim/gc_logic_model.spice

* The deck includes the kit's standard-cell netlist for its buf_1 and buf_2 cells.
* d_cosim sets every input to 0 as the simulation starts, so the logic is
* reset at time zero even where a deck ties rst_n high. The logic releases
* its reset two clk_ref edges after rst_n rises, so a preset must still be
* held at the third rising edge of clk_ref.
.subckt gc_logic_xs clk_ref rst_n en early fb ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 preset_load preset_band0
+ preset_band1 preset_band2 preset_band3 preset_band4 preset_band5 preset_fine0 preset_fine1
+ preset_fine2 preset_fine3 preset_fine4 preset_fine5 preset_fine6 preset_fine7 preset_integral0
+ preset_integral1 preset_integral2 preset_integral3 preset_integral4 preset_integral5
+ preset_integral6 preset_integral7 preset_integral8 preset_integral9 preset_integral10
+ preset_integral11 preset_integral12 preset_integral13 preset_integral14 preset_integral15
+ preset_integral16 preset_integral17 preset_gear0 preset_gear1 preset_gear2 band0 band1 band2 band3
+ band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_w0 prop_w1 prop_w2 prop_w3
+ prop_up msel s0 s1 locked cal_fail range_limit fast_charge vdd vss

* Buffer the inputs that come from transistor blocks. Each buffered net
* carries a flop input and about 5 um of route, 2 fF in all.
Xin_clk_ref clk_ref vss vss vdd vdd clk_ref_buffered sky130_fd_sc_hd__buf_2
Cw_clk_ref_buffered clk_ref_buffered vss 2f
Xin_early early vss vss vdd vdd early_buffered sky130_fd_sc_hd__buf_2
Cw_early_buffered early_buffered vss 2f
Xin_fb fb vss vss vdd vdd fb_buffered sky130_fd_sc_hd__buf_2
Cw_fb_buffered fb_buffered vss 2f

* Inputs to the digital domain
Abridge_in [ clk_ref_buffered rst_n en early_buffered fb_buffered ndiv0 ndiv1 ndiv2 ndiv3 ndiv4
+ preset_load preset_band0 preset_band1 preset_band2 preset_band3 preset_band4 preset_band5
+ preset_fine0 preset_fine1 preset_fine2 preset_fine3 preset_fine4 preset_fine5 preset_fine6
+ preset_fine7 preset_integral0 preset_integral1 preset_integral2 preset_integral3 preset_integral4
+ preset_integral5 preset_integral6 preset_integral7 preset_integral8 preset_integral9
+ preset_integral10 preset_integral11 preset_integral12 preset_integral13 preset_integral14
+ preset_integral15 preset_integral16 preset_integral17 preset_gear0 preset_gear1 preset_gear2
+ ] [ d_clk_ref d_rst_n d_en d_early d_fb d_ndiv0 d_ndiv1 d_ndiv2 d_ndiv3 d_ndiv4 d_preset_load
+ d_preset_band0 d_preset_band1 d_preset_band2 d_preset_band3 d_preset_band4 d_preset_band5
+ d_preset_fine0 d_preset_fine1 d_preset_fine2 d_preset_fine3 d_preset_fine4 d_preset_fine5
+ d_preset_fine6 d_preset_fine7 d_preset_integral0 d_preset_integral1 d_preset_integral2
+ d_preset_integral3 d_preset_integral4 d_preset_integral5 d_preset_integral6 d_preset_integral7
+ d_preset_integral8 d_preset_integral9 d_preset_integral10 d_preset_integral11 d_preset_integral12
+ d_preset_integral13 d_preset_integral14 d_preset_integral15 d_preset_integral16
+ d_preset_integral17 d_preset_gear0 d_preset_gear1 d_preset_gear2 ] gc_adc

* Logic in Icarus
Alogic [ d_clk_ref d_rst_n d_en d_early d_fb d_ndiv0 d_ndiv1 d_ndiv2 d_ndiv3 d_ndiv4 d_preset_load
+ d_preset_band0 d_preset_band1 d_preset_band2 d_preset_band3 d_preset_band4 d_preset_band5
+ d_preset_fine0 d_preset_fine1 d_preset_fine2 d_preset_fine3 d_preset_fine4 d_preset_fine5
+ d_preset_fine6 d_preset_fine7 d_preset_integral0 d_preset_integral1 d_preset_integral2
+ d_preset_integral3 d_preset_integral4 d_preset_integral5 d_preset_integral6 d_preset_integral7
+ d_preset_integral8 d_preset_integral9 d_preset_integral10 d_preset_integral11 d_preset_integral12
+ d_preset_integral13 d_preset_integral14 d_preset_integral15 d_preset_integral16
+ d_preset_integral17 d_preset_gear0 d_preset_gear1 d_preset_gear2
+ ] [ d_band0 d_band1 d_band2 d_band3 d_band4 d_band5 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4
+ d_fine5 d_fine6 d_fine7 d_prop_w0 d_prop_w1 d_prop_w2 d_prop_w3 d_prop_up d_msel d_s0 d_s1 d_locked d_cal_fail
+ d_range_limit d_fast_charge ] gc_logic_vvp

* Outputs to the analog domain
Abridge_out [ d_band0 d_band1 d_band2 d_band3 d_band4 d_band5 d_fine0 d_fine1 d_fine2 d_fine3
+ d_fine4 d_fine5 d_fine6 d_fine7 d_prop_w0 d_prop_w1 d_prop_w2 d_prop_w3 d_prop_up d_msel d_s0 d_s1 d_locked d_cal_fail
+ d_range_limit d_fast_charge
+ ] [ band0_bridge band1_bridge band2_bridge band3_bridge band4_bridge band5_bridge fine0_bridge
+ fine1_bridge fine2_bridge fine3_bridge fine4_bridge fine5_bridge fine6_bridge fine7_bridge
+ prop_w0_bridge prop_w1_bridge prop_w2_bridge prop_w3_bridge prop_up_bridge msel_bridge s0_bridge s1_bridge locked
+ cal_fail range_limit fast_charge_bridge ] gc_dac

* Kit drivers for the outputs into the analog blocks
* A buf_1 drives each code line, which holds between reference edges and loads
* about 15 fF. The status outputs leave the IP here and take no driver.
Xout_band0 band0_bridge vss vss vdd vdd band0 sky130_fd_sc_hd__buf_1
Xout_band1 band1_bridge vss vss vdd vdd band1 sky130_fd_sc_hd__buf_1
Xout_band2 band2_bridge vss vss vdd vdd band2 sky130_fd_sc_hd__buf_1
Xout_band3 band3_bridge vss vss vdd vdd band3 sky130_fd_sc_hd__buf_1
Xout_band4 band4_bridge vss vss vdd vdd band4 sky130_fd_sc_hd__buf_1
Xout_band5 band5_bridge vss vss vdd vdd band5 sky130_fd_sc_hd__buf_1
Xout_fine0 fine0_bridge vss vss vdd vdd fine0 sky130_fd_sc_hd__buf_1
Xout_fine1 fine1_bridge vss vss vdd vdd fine1 sky130_fd_sc_hd__buf_1
Xout_fine2 fine2_bridge vss vss vdd vdd fine2 sky130_fd_sc_hd__buf_1
Xout_fine3 fine3_bridge vss vss vdd vdd fine3 sky130_fd_sc_hd__buf_1
Xout_fine4 fine4_bridge vss vss vdd vdd fine4 sky130_fd_sc_hd__buf_1
Xout_fine5 fine5_bridge vss vss vdd vdd fine5 sky130_fd_sc_hd__buf_1
Xout_fine6 fine6_bridge vss vss vdd vdd fine6 sky130_fd_sc_hd__buf_1
Xout_fine7 fine7_bridge vss vss vdd vdd fine7 sky130_fd_sc_hd__buf_1
Xout_prop_w0 prop_w0_bridge vss vss vdd vdd prop_w0 sky130_fd_sc_hd__buf_1
Xout_prop_w1 prop_w1_bridge vss vss vdd vdd prop_w1 sky130_fd_sc_hd__buf_1
Xout_prop_w2 prop_w2_bridge vss vss vdd vdd prop_w2 sky130_fd_sc_hd__buf_1
Xout_prop_w3 prop_w3_bridge vss vss vdd vdd prop_w3 sky130_fd_sc_hd__buf_1
Xout_prop_up prop_up_bridge vss vss vdd vdd prop_up sky130_fd_sc_hd__buf_1
Xout_msel msel_bridge vss vss vdd vdd msel sky130_fd_sc_hd__buf_1
Xout_s0 s0_bridge vss vss vdd vdd s0 sky130_fd_sc_hd__buf_1
Xout_s1 s1_bridge vss vss vdd vdd s1 sky130_fd_sc_hd__buf_1
Xout_fast_charge fast_charge_bridge vss vss vdd vdd fast_charge sky130_fd_sc_hd__buf_1

.model gc_logic_vvp d_cosim simulation="ivlng" sim_args=[{gc_logic_vvp}] delay=10p

* Equal thresholds, so that no input ever reaches the logic as unknown
.model gc_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model gc_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.ends gc_logic_xs
