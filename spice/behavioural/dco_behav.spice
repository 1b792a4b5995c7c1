* Behavioural DCO

* Fitted to dco_tune at tt, band 32 (benches/dco_tune/fit_behav.py prints these lines
* for any corner and band). Bands other than band_fit follow linear cap steps through
* cap_step, which is only a rough guide; close a loop inside band_fit.
.subckt dco_behav en iref_dco iref_dac band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_w0 prop_w1 prop_w2 prop_w3 prop_up ck0 ck1 ck2 vdd vss
+ f128=9.1844e+08 k_lsb=4.2649e+05 tau=3.67e-09 band_fit=32 cap_step=0.05815 edge=40e-12 drive=200

* reference loads
* Each stands for the diode-connected PMOS that the bias output works into.
Rref_dco iref_dco vdd 8k
Rref_dac iref_dac vdd 50k

* input decode
Bband band 0 V = (v(band0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 2*(v(band1,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 4*(v(band2,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 8*(v(band3,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 16*(v(band4,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 32*(v(band5,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Bfine fine 0 V = (v(fine0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 2*(v(fine1,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 4*(v(fine2,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 8*(v(fine3,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 16*(v(fine4,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 32*(v(fine5,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 64*(v(fine6,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 128*(v(fine7,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Bprop prop 0 V = (v(prop_up,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ * (0.125*(v(prop_w0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 0.25*(v(prop_w1,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+ + 0.5*(v(prop_w2,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(prop_w3,vss) > 0.5*v(vdd,vss) ? 1 : 0))
Brun run 0 V = (v(en,vss) > 0.5*v(vdd,vss) ? 1 : 0)

* target frequency in GHz
Btarget target 0 V = v(run) * (f128 * (1 + cap_step*(63 - band_fit)) / (1 + cap_step*(63 - v(band)))
+ + (v(fine) - 128 + v(prop)) * k_lsb) * 1e-9

* code filter lag
* Preset freq_ghz with .ic (in GHz) where the transistor core would have vctrl preset.
Rlag target freq_ghz 1k
Clag freq_ghz 0 {tau/1k}

* phase in cycles
* The integrator starts at t = 0, so the operating point leaves the phase at zero.
Bphase 0 phase I = v(freq_ghz) * 1e9 * (time > 0 ? 1 : 0)
Cphase phase 0 1
Rphase phase 0 1e12

* tap outputs
* Taps sit a third of a cycle apart, as the nodes of a three-stage ring do.
Bck0 ck0_drive vss V = 0.5*v(vdd,vss)*(1 + tanh(0.22/(edge*max(v(freq_ghz),0.01)*1e9) * sin(6.2831853*v(phase))))
Bck1 ck1_drive vss V = 0.5*v(vdd,vss)*(1 + tanh(0.22/(edge*max(v(freq_ghz),0.01)*1e9) * sin(6.2831853*(v(phase) + 1/3))))
Bck2 ck2_drive vss V = 0.5*v(vdd,vss)*(1 + tanh(0.22/(edge*max(v(freq_ghz),0.01)*1e9) * sin(6.2831853*(v(phase) + 2/3))))
Rck0 ck0_drive ck0 {drive}
Rck1 ck1_drive ck1 {drive}
Rck2 ck2_drive ck2 {drive}

.ends dco_behav
