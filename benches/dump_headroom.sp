Dump amplifier headroom and offset
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Operating points of the DCO core with its bias at codes 0 and 255, with the proportional
* cells all on and all off. The tail's headroom is its drain-source voltage less the model's
* saturation voltage (BSIM4 vdsat).
.param code_high=0 prop_high=0

* supplies through package impedance
Vdco dco_source 0 {vdd}
Rdco dco_source dco_pin 0.5
Ldco dco_pin vdd_dco 1n
Cdco vdd_dco dco_decap 200p
Rdco_decap dco_decap 0 1
Vbias bias_source 0 {vdd}
Rbias bias_source bias_pin 0.5
Lbias bias_pin vdd_bias 1n
Cbias vdd_bias bias_decap 200p
Rbias_decap bias_decap 0 1
Vcells cells_source 0 {vdd}
Rcells cells_source cells_pin 0.5
Lcells cells_pin vdd_cells 1n
Ccells vdd_cells cells_decap 200p
Rcells_decap cells_decap 0 1

* codes through 50 ohm
* Band 42, the preset band at tt. The band does not reach the dump amplifier.
Ven en_source 0 {vdd}
Ren en_source en 50
Vfast fast_source 0 0
Rfast fast_source fast 50
Vband_low band_low 0 0
Vband_high band_high 0 {vdd}
Rband0 band_low band0 50
Rband1 band_high band1 50
Rband2 band_low band2 50
Rband3 band_high band3 50
Rband4 band_low band4 50
Rband5 band_high band5 50
Vfine fine_source 0 {code_high*vdd}
Rfine0 fine_source fine0 50
Rfine1 fine_source fine1 50
Rfine2 fine_source fine2 50
Rfine3 fine_source fine3 50
Rfine4 fine_source fine4 50
Rfine5 fine_source fine5 50
Rfine6 fine_source fine6 50
Rfine7 fine_source fine7 50
Vprop prop_source 0 {prop_high*vdd}
Rprop_w0 prop_source prop_w0 50
Rprop_w1 prop_source prop_w1 50
Rprop_w2 prop_source prop_w2 50
Rprop_w3 prop_source prop_w3 50
Rprop_up prop_source prop_up 50

* bias and core
Xbias en fast iref_dco iref_dac vdd_bias 0 bias
Xdco en fast iref_dco iref_dac band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_w0 prop_w1 prop_w2 prop_w3 prop_up ck0 ck1 ck2 vdd_dco 0 dco_core
Cw_iref_dco iref_dco 0 10f
Cw_iref_dac iref_dac 0 10f

* next stages
Xload0 ck0 0 0 vdd_cells vdd_cells load0 sky130_fd_sc_hd__inv_2
Xload1 ck1 0 0 vdd_cells vdd_cells load1 sky130_fd_sc_hd__inv_2
Xload2 ck2 0 0 vdd_cells vdd_cells load2 sky130_fd_sc_hd__inv_2

.options method=trap bypass=0 klu

.control
set num_threads=1

* solve each state
* The rows judge every value printed under tail_headroom_mv and dump_offset_mv, and the
* names with the state in them are for the record.
foreach code 0 255
  foreach prop 0 1
    if $code = 255
      alterparam code_high=1
    else
      alterparam code_high=0
    end
    alterparam prop_high=$prop
    if $prop = 1
      set cells = on
      set suffix = _on_mv
    else
      set cells = off
      set suffix = _off_mv
    end
    reset
    op
    let tail = (v(xdco.dtail) - @m.xdco.xdtail.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
    let output = (v(xdco.dgate) - @m.xdco.xdmirb.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
    let offset = (v(xdco.dump) - v(xdco.vctrl)) * 1000
    let vctrl_v = v(xdco.vctrl)
    let gate_v = v(xdco.dgate)
    echo "dump_headroom: code $code, proportional cells $cells: vctrl $&vctrl_v V, follower gate $&gate_v V"
    echo tail_headroom_c$code$suffix = $&tail
    echo output_headroom_c$code$suffix = $&output
    echo dump_offset_c$code$suffix = $&offset
    echo "tail_headroom_mv = $&tail"
    echo "output_headroom_mv = $&output"
    echo "dump_offset_mv = $&offset"
    destroy all
  end
end
* CPU seconds of the analyses, for the CI's time table
rusage time
.endc
.end
