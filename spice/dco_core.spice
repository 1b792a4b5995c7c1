Starved ring DCO core

.subckt dco_stage in out tap vbp vbn enb band0 band1 band2 band3 band4 band5
+ sel0 sel1 sel2 sel3 sel4 sel5 vdd vss

* starved inverter
* Flicker-induced phase noise falls as the total gate area of the ring rises (A. Homayoun,
* "Novel RF Analysis and Design Techniques", PhD dissertation, UCLA, 2013, Sections 3.4.3
* and 3.4.4, eq. (3.18)), and it does not depend on rise and fall symmetry. The inverters are
* therefore as wide as the 7 mW budget allows: each node carries 17 um2 of next-stage gate
* (about 150 fF), about half of its top-band capacitance, the rest being drains, the tap,
* the band switches and wiring. The starving devices are only light limits, so most of the
* range comes from the bands.
* header: 180 um at L = 0.5 for low flicker noise, its drain stays within 0.4 V of vdd
XHEAD top vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 mult=30 m=30 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt at its shortest L: the standard PFET (|Vth| near 1 V) is too weak under the header
XUP out in top vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 mult=8 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* L = 0.15 because at 0.3 the falling edge held the top band to 1.56 GHz against 2 GHz needed
XDOWN out in bot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* footer: 150 um at L = 0.5, 15 times the vctrl diode, its drain stays below 0.35 V
XFOOT bot vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=30 m=30 ad=1.45 as=1.45 pd=10.58 ps=10.58

* band switches
* 0.5 um a unit: 5 kohm against 11.5 fF is 60 ps, and the off drain adds 0.4 fF
XSW0 plate0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSW1 plate1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSW2 plate2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSW3 plate3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSW4 plate4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=16 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSW5 plate5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=32 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58

* changeover switches
* Short an open bank's plate to its own node, on exactly when the ground switch is off. A
* floating plate swung below ground and was pumped up through the switch's junction, which
* drifted the ring by megahertz over microseconds after each band change.
XCO0 out band0 plate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCO1 out band1 plate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCO2 out band2 plate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCO3 out band3 plate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCO4 out band4 plate4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCO5 out band5 plate5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band capacitors
* 11.5 fF unit, about 4 % of the top-band node, so 64 bands span about 4x with linear steps
XCAP0 out plate0 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 mult=1 m=1
XCAP1 out plate1 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 mult=2 m=2
XCAP2 out plate2 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 mult=4 m=4
XCAP3 out plate3 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 mult=8 m=8
XCAP4 out plate4 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 mult=16 m=16
XCAP5 out plate5 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 mult=32 m=32

* stop clamp
* holds the node low while en is low, so the tap inverters draw no current
XHALT out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap inverter
* 4.5 um of gate (about 6 fF) on the node, 2:1 so the tap's output duty sits near 50 %
XTAPN tap out vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAPP tap out vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends dco_stage

.subckt dac_steer fineb on_gate dump_gate vdd vss

* matched true and complement
* An inverter makes the true phase and an always-on pass gate of the same drive the
* complement, so that a rising and a falling code bit reach the latch at the same time.
XTRUEN fine fineb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRUEP fine fineb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPASSN finec vdd fineb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPASSP finec vss fineb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* make-before-break latch
* Cross-coupled NOR gates: a switch gate falls (switch on) as soon as its own phase asks,
* and rises only after the other gate is low, so a cell is never left without a path. The
* pull-downs drive bit 7's switch gate (about 15 fF). The pull-ups are kept weak on purpose:
* with them at the pull-down's width the overlap was shorter and the tt carry kick doubled.
XONN1 on_gate fine vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XONN2 on_gate dump_gate vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XONP1 on_mid fine vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XONP2 on_gate dump_gate on_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDUMPN1 dump_gate finec vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDUMPN2 dump_gate on_gate vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDUMPP1 dump_mid finec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDUMPP2 dump_gate on_gate dump_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends dac_steer

.subckt dco_core en iref_dco iref_dac band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_w0 prop_w1 prop_w2 prop_w3 prop_up ck0 ck1 ck2 vdd vss

* ring
XSTAGE0 node2 node0 ck0 vbp vctrl enb band0 band1 band2 band3 band4 band5
+ sel0 sel1 sel2 sel3 sel4 sel5 vdd vss dco_stage
XSTAGE1 node0 node1 ck1 vbp vctrl enb band0 band1 band2 band3 band4 band5
+ sel0 sel1 sel2 sel3 sel4 sel5 vdd vss dco_stage
XSTAGE2 node1 node2 ck2 vbp vctrl enb band0 band1 band2 band3 band4 band5
+ sel0 sel1 sel2 sel3 sel4 sel5 vdd vss dco_stage

* band select inverters
* one set for the three stages, minimum size, static loads only
XSELN0 sel0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSELP0 sel0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSELN1 sel1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSELP1 sel1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSELN2 sel2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSELP2 sel2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSELN3 sel3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSELP3 sel3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSELN4 sel4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSELP4 sel4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSELN5 sel5 band5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSELP5 sel5 band5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* enable inverter
XENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference diodes
* lvt, 20 um at L = 1: 100 uA at about 0.9 V of vsg leaves the bias sink near 0.9 V
XREF iref_dco iref_dco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 174 units of 0.5/2, 115 nA each, half an LSB
XDACREF iref_dac iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=174 m=174 ad=0.145 as=0.145 pd=1.58 ps=1.58

* main mirror into vctrl
* twice the reference, 200 uA, so that an LSB of 230 nA is a usable unit cell
XMAIN vctrl iref_dco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vctrl diode and filter
* 10 um at L = 0.5, 23 uA/um, the footer unit at 1/15 scale
XDIODE vctrl vctrl vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 460 fF MIM beside 2 pF of footer gates: a 2.3 to 3.9 ns lag against the 16 ns reference cycle
XFILTER vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1

* dump follower
* A PMOS follower sinks the dumped current and an amplifier sets its gate, so the dump node
* sits at the vctrl level at every code. A diode here sat 31 mV above vctrl at code 128, and
* the drains of the arriving cells carried that step into vctrl at each major carry.
* follower: lvt in its own well, 120 um so that its gate stays above 0.24 V at code 0 at ss
* cold, which leaves the amplifier's pull-down 170 mV over saturation (20 um put it at 0.11 V)
XDUMPF vss dgate dump dump sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 mult=24 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* dump amplifier bias
* 16 DAC units (1.8 uA) into an NMOS diode at W/L = 8, near weak inversion, so that the tail's
* saturation voltage is only about 60 mV
XDBIASP dbias iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=16 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDBIASN dbias dbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dump amplifier
* The pair is NMOS because vctrl sits at 0.89 to 0.99 V at every corner and crossing, and a
* PMOS pair above it left its tail in triode at 1.71 V. The tail then sits 130 to 250 mV over
* saturation. Each side's PMOS diode is copied to the output, the vctrl side directly and the
* dump side through an NMOS mirror, so the output swings from 0.1 V to near vdd and reaches
* the follower's gate at every code.
* tail: twice the bias diode, 3.7 uA
XDTAIL dtail dbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDINREF dref vctrl dtail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDINFB dfb dump dtail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirrors: L = 3 for 1.4 mV of systematic offset at the corners. At L = 4 the two mirror poles
* in the dump path fell to about 25 MHz, where the loop rang at 14 MHz with 0.2 pF on the gate,
* and at L = 2 the offset reached 4 mV at ss cold.
XDLOADA dref dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDLOADB dfb dfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDUPA dgate dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDUPB dmirror dfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMIRA dmirror dmirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDMIRB dgate dmirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 pF on the gate holds the loop's unity gain near 10 MHz, below the mirror poles and the
* dump node's pole at light dump current
XDCOMP dgate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
* bleed of 32 DAC units, so the follower stays on at the top code with the proportional cells up
* and its gate swings less between the top and bottom codes
XDBLEED dump iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=32 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58

* header bias
* half the diode width, 115 uA, into a header unit at 1/30 scale
XPBN vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 m=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* stop clamps
* minimum devices, static
XOFFREF iref_dco en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFDAC iref_dac en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFVBP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFCTL vctrl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fine bit inverters
XFINV0N fineb0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFINV0P fineb0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFINV1N fineb1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFINV1P fineb1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFINV2N fineb2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFINV2P fineb2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFINV3N fineb3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFINV3P fineb3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFINV4N fineb4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFINV4P fineb4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFINV5N fineb5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFINV5P fineb5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFINV6N fineb6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFINV6P fineb6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFINV7N fineb7 fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFINV7P fineb7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fine DAC cells
* binary in units of the reference diode, bit k at 2^(k+1) units
XCELL0 cell0 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCELL1 cell1 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCELL2 cell2 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCELL3 cell3 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=16 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCELL4 cell4 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=32 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCELL5 cell5 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=64 m=64 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCELL6 cell6 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=128 m=128 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCELL7 cell7 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=256 m=256 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine DAC switch drivers
XSTEER0 fineb0 on_gate0 dump_gate0 vdd vss dac_steer
XSTEER1 fineb1 on_gate1 dump_gate1 vdd vss dac_steer
XSTEER2 fineb2 on_gate2 dump_gate2 vdd vss dac_steer
XSTEER3 fineb3 on_gate3 dump_gate3 vdd vss dac_steer
XSTEER4 fineb4 on_gate4 dump_gate4 vdd vss dac_steer
XSTEER5 fineb5 on_gate5 dump_gate5 vdd vss dac_steer
XSTEER6 fineb6 on_gate6 dump_gate6 vdd vss dac_steer
XSTEER7 fineb7 on_gate7 dump_gate7 vdd vss dac_steer

* fine DAC steering
* lvt, sized with the cell current to keep the cell drains within 0.1 V of vctrl
XON0 vctrl on_gate0 cell0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDUMP0 dump dump_gate0 cell0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON1 vctrl on_gate1 cell1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDUMP1 dump dump_gate1 cell1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON2 vctrl on_gate2 cell2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDUMP2 dump dump_gate2 cell2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON3 vctrl on_gate3 cell3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDUMP3 dump dump_gate3 cell3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON4 vctrl on_gate4 cell4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDUMP4 dump dump_gate4 cell4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON5 vctrl on_gate5 cell5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUMP5 dump dump_gate5 cell5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON6 vctrl on_gate6 cell6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDUMP6 dump dump_gate6 cell6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON7 vctrl on_gate7 cell7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDUMP7 dump dump_gate7 cell7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* proportional inverters
XPUPN prop_upb prop_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUPP prop_upb prop_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPW0N prop_w0b prop_w0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPW0P prop_w0b prop_w0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPW1N prop_w1b prop_w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPW1P prop_w1b prop_w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPW2N prop_w2b prop_w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPW2P prop_w2b prop_w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPW3N prop_w3b prop_w3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPW3P prop_w3b prop_w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* proportional cells
* Bit k adds 2^(k-3) LSB. Every cell is built from the DAC's own 0.5/2 unit (half an LSB), so
* the weights follow the DAC over corners. A single longer device would sit in another model
* bin and drift against the unit.
* w0, an eighth of an LSB: four units in series act as one unit at four times the length
XPCELL0A pstack0a iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCELL0B pstack0b iref_dac pstack0a vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCELL0C pstack0c iref_dac pstack0b vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCELL0D pcell0 iref_dac pstack0c vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* w1, a quarter of an LSB: two units in series
XPCELL1A pstack1 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCELL1B pcell1 iref_dac pstack1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* w2, half an LSB: one unit
XPCELL2 pcell2 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* w3, one LSB: two units in parallel, as the DAC's bit 0
XPCELL3 pcell3 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* proportional steering
* to vctrl through two series switches only when prop_up and its weight bit are both high
XPON0A pmid0 prop_upb pcell0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPON0B vctrl prop_w0b pmid0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDUMP0A dump prop_up pcell0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDUMP0B dump prop_w0 pcell0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPON1A pmid1 prop_upb pcell1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPON1B vctrl prop_w1b pmid1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDUMP1A dump prop_up pcell1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDUMP1B dump prop_w1 pcell1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPON2A pmid2 prop_upb pcell2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPON2B vctrl prop_w2b pmid2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDUMP2A dump prop_up pcell2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDUMP2B dump prop_w2 pcell2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPON3A pmid3 prop_upb pcell3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPON3B vctrl prop_w3b pmid3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDUMP3A dump prop_up pcell3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDUMP3B dump prop_w3 pcell3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dco_core
