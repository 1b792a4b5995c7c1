* Behavioural DCO

* The deck defines dco_band_hz(code), the fitted curve of the loop's band at its corner. The
* bands are not modelled, and the bench checks that the band code stays at band_fit.
.subckt dco_behav en fast iref_dco iref_dac band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_w0 prop_w1 prop_w2 prop_w3 prop_up ck0 ck1 ck2 vdd vss
+ phase band_code band_fit=32 cell0=0 cell1=0 cell2=0 cell3=0 lag=5n kick=0

* reference diodes of the core, the bias generator's loads
XREF iref_dco iref_dco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDACREF iref_dac iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=174 m=174 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gates that the core mirrors from them: 40 um2 of main mirror, 567 um2 of DAC, cell and dump units
Cg_iref_dco iref_dco vss 330f
Cg_iref_dac iref_dac vss 4.7p

* code inputs
* Each line carries the gates that it drives in the core: a select inverter and three
* changeover switches a band bit, a bit inverter a fine bit, and the steering gates of the
* proportional cells.
Cg_band0 band0 vss 3.2f
Cg_band1 band1 vss 3.2f
Cg_band2 band2 vss 3.2f
Cg_band3 band3 vss 3.2f
Cg_band4 band4 vss 3.2f
Cg_band5 band5 vss 3.2f
Cg_fine0 fine0 vss 1.6f
Cg_fine1 fine1 vss 1.6f
Cg_fine2 fine2 vss 1.6f
Cg_fine3 fine3 vss 1.6f
Cg_fine4 fine4 vss 1.6f
Cg_fine5 fine5 vss 1.6f
Cg_fine6 fine6 vss 1.6f
Cg_fine7 fine7 vss 1.6f
Cg_prop_w0 prop_w0 vss 2.8f
Cg_prop_w1 prop_w1 vss 2.8f
Cg_prop_w2 prop_w2 vss 2.8f
Cg_prop_w3 prop_w3 vss 2.8f
Cg_prop_up prop_up vss 6.5f
Cg_en en vss 3f

* decode
* A settled code line sits on a rail, so a linear decode reads it exactly, and cheaply.
Bband band_code vss V = (v(band0,vss) + 2*v(band1,vss) + 4*v(band2,vss) + 8*v(band3,vss)
+ + 16*v(band4,vss) + 32*v(band5,vss)) / v(vdd,vss)
Bfine fine_code vss V = (v(fine0,vss) + 2*v(fine1,vss) + 4*v(fine2,vss) + 8*v(fine3,vss)
+ + 16*v(fine4,vss) + 32*v(fine5,vss) + 64*v(fine6,vss) + 128*v(fine7,vss)) / v(vdd,vss)
Bprop prop_hz vss V = v(prop_up,vss) * (cell0*v(prop_w0,vss) + cell1*v(prop_w1,vss) + cell2*v(prop_w2,vss)
+ + cell3*v(prop_w3,vss)) / (v(vdd,vss) * v(vdd,vss))

* frequency in GHz, through the code path's first-order lag
Btarget target vss V = v(en,vss) / v(vdd,vss) * (dco_band_hz(v(fine_code,vss)) + v(prop_hz,vss)) * 1e-9
Rlag target freq_ghz 1k
Clag freq_ghz vss {lag/1k}

* phase in cycles
* A change of the top fine bit moves the phase by kick seconds of the present cycle, earlier when
* positive, as the fits measure it across code 127 to 128. The integrator starts after the operating
* point, which would otherwise charge it through its leak.
Bphase vss phase I = v(freq_ghz,vss) * 1e9 * (1 + kick * abs(ddt(v(fine7,vss) / v(vdd,vss)))) * (time > 0 ? 1 : 0)
Cphase phase vss 1
Rphase phase vss 1e12

* ring nodes
* Each node falls through mid-rail as its phase passes a whole cycle, a third of a cycle from the
* next as in a three-stage ring. The starved stages hold their nodes about 0.3 V inside the rails,
* which a sine over 60 % of the rail follows, and the tap inverters then give the core's tap edges
* (ck1 rises in about 120 ps at tt).
Bnode0 node0 vss V = v(vdd,vss) * (0.5 - 0.3*sin(6.2831853*v(phase,vss)))
Bnode1 node1 vss V = v(vdd,vss) * (0.5 - 0.3*sin(6.2831853*(v(phase,vss) + 1/3)))
Bnode2 node2 vss V = v(vdd,vss) * (0.5 - 0.3*sin(6.2831853*(v(phase,vss) + 2/3)))

* tap inverters of the core, into the taps' own loads
XTAP0N ck0 node0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAP0P ck0 node0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTAP1N ck1 node1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAP1P ck1 node1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTAP2N ck2 node2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAP2P ck2 node2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_ck0 ck0 vss 3f
Cw_ck1 ck1 vss 3f
Cw_ck2 ck2 vss 3f

.ends dco_behav
