Starved ring DCO core

.subckt dco_stage in out tap vbp vbn vbpq vbnq enb band0 band1 band2 band3 band4 band5
+ sel0 sel1 sel2 sel3 sel4 sel5 vdd vss

* starved inverter
* Flicker-induced phase noise falls as the total gate area of the ring rises (A. Homayoun,
* "Novel RF Analysis and Design Techniques", PhD dissertation, UCLA, 2013, Sections 3.4.3
* and 3.4.4, eq. (3.18)), and it does not depend on rise and fall symmetry. The inverters are
* therefore as wide as the 7 mW budget allows: each node carries 17 um2 of next-stage gate
* (about 150 fF), about half of its top-band capacitance, the rest being drains, the tap,
* the band switches and wiring. The starving devices are only light limits, so most of the
* range comes from the bands.
* Each starving device is split in two shares of the same unit. The quiet share (26 of 30 units)
* takes its gate from the filtered reference nodes (vbpq, vbnq), so the reference chain's noise
* reaches the ring only below the filters' 2.3 kHz pole. The fine share (4 units) takes its gate
* from the fine DAC's diode (vbn) and its header copy (vbp), so the fine code and the
* proportional cells reach the ring within nanoseconds.
* header: 180 um at L = 0.5 for low flicker noise, its drain stays within 0.4 V of vdd
XHEAD top vbpq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 mult=26 m=26 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHEADF top vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 mult=4 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt at its shortest L: the standard PFET (|Vth| near 1 V) is too weak under the header
XUP out in top vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 mult=8 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* L = 0.15 because at 0.3 the falling edge held the top band to 1.56 GHz against 2 GHz needed
XDOWN out in bot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* footer: 150 um at L = 0.5, its drain stays below 0.35 V
XFOOT bot vbnq vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=26 m=26 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFOOTF bot vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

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

.subckt res_string end0 end1 body

* ten segments of 100 um
* High-resistance poly at 1.1 kohm/um, about 1.1 Mohm in all, as straight segments joined in
* metal so that each one extracts as drawn.
XR0 end0 link0 body sky130_fd_pr__res_high_po_0p35 l=100
XR1 link0 link1 body sky130_fd_pr__res_high_po_0p35 l=100
XR2 link1 link2 body sky130_fd_pr__res_high_po_0p35 l=100
XR3 link2 link3 body sky130_fd_pr__res_high_po_0p35 l=100
XR4 link3 link4 body sky130_fd_pr__res_high_po_0p35 l=100
XR5 link4 link5 body sky130_fd_pr__res_high_po_0p35 l=100
XR6 link5 link6 body sky130_fd_pr__res_high_po_0p35 l=100
XR7 link6 link7 body sky130_fd_pr__res_high_po_0p35 l=100
XR8 link7 link8 body sky130_fd_pr__res_high_po_0p35 l=100
XR9 link8 end1 body sky130_fd_pr__res_high_po_0p35 l=100

.ends res_string

.subckt dac_steer fineb on_gate dump_gate vdd vss

* matched true and complement
* An inverter makes the true phase and an always-on pass gate of the same drive the
* complement, so that a rising and a falling code bit reach the latch at the same time.
XTRUEN fine fineb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTRUEP fine fineb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XPASSN finec vdd fineb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPASSP finec vss fineb vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30

* make-before-break latch
* Cross-coupled NOR gates: a switch gate falls (switch on) as soon as its own phase asks,
* and rises only after the other gate is low, so a cell is never left without a path. The
* pull-downs drive bit 7's switch gate (about 25 fF). The pull-ups are kept weak on purpose:
* with them at the pull-down's width the overlap was shorter and the tt carry kick doubled.
XONN1 on_gate fine vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XONN2 on_gate dump_gate vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XONP1 on_mid fine vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XONP2 on_gate dump_gate on_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDUMPN1 dump_gate finec vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XDUMPN2 dump_gate on_gate vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XDUMPP1 dump_mid finec vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDUMPP2 dump_gate on_gate dump_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends dac_steer

.subckt dco_core en fast iref_dco iref_dac band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_w0 prop_w1 prop_w2 prop_w3 prop_up ck0 ck1 ck2 vdd vss

* ring
XSTAGE0 node2 node0 ck0 vbp vctrl vbp_f vbn_f enb band0 band1 band2 band3 band4 band5
+ sel0 sel1 sel2 sel3 sel4 sel5 vdd vss dco_stage
XSTAGE1 node0 node1 ck1 vbp vctrl vbp_f vbn_f enb band0 band1 band2 band3 band4 band5
+ sel0 sel1 sel2 sel3 sel4 sel5 vdd vss dco_stage
XSTAGE2 node1 node2 ck2 vbp vctrl vbp_f vbn_f enb band0 band1 band2 band3 band4 band5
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
* 23 units of 1/2, 856 nA each at tt (19.7 uA from the bias), half an LSB. The fine share is 4 of
* a stage's 30 units, so an LSB carries 7.5 times the current that a whole-stage mirror would need
* for the same hertz, and the fine diode's own noise moves the ring that much less.
XDACREF iref_dac iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 mult=23 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC gate line
* The cells take their gates from the reference diode through an RC near 5 kHz, so the diode's
* and the bias's noise reach the cells' current only below it. The cells' gates hold still as the
* code moves, so the filter slows no step.
* about 1.1 Mohm
XRDAC iref_dac dacgate vss res_string
* 20 pF of lvt gate to vdd, which the cells' gates sit below: the resistor's own noise falls as
* the capacitance rises
XCDAC vdd dacgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 mult=6 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58

* quiet reference
* The quiet shares of the ring take a fixed current, copied from the reference into a diode of
* the footer unit and on into a header diode, and each gate node reaches the ring through an RC
* low-pass near 2.3 kHz. Above the pole the resistors' own thermal noise is filtered with the
* rest, about 4 nV per root hertz at 100 kHz.
* 115 uA, 23 uA/um in the footer unit
XMAINQ vbn_m iref_dco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.5 l=1 mult=2 m=2 ad=3.335 as=3.335 pd=23.58 ps=23.58
XDIODEQ vbn_m vbn_m vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* half the footer diode, 57 uA into a 3 um header diode
XPBNQ vbp_m vbn_m vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPBPQ vbp_m vbp_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* about 2.2 Mohm
XRN0 vbn_m vbn_mid vss res_string
XRN1 vbn_mid vbn_f vss res_string
* 28 pF of NMOS gate in inversion at 0.9 V with 1.6 pF of footer gates
XCN vss vbn_f vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 mult=10 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRP0 vbp_m vbp_mid vss res_string
XRP1 vbp_mid vbp_f vss res_string
* lvt PMOS gate to vdd, so the headers' vsg follows the supply; the standard PMOS is barely
* inverted at 0.8 V
XCP vdd vbp_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 mult=10 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fine mirror into vctrl
* 150 uA from the reference, so the fine diode never empties at code 0
XMAIN vctrl iref_dco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* vctrl diode and filter
* 150 to 594 uA from code 0 to 255. Its flicker noise led the bias path's at 100 kHz and 1 MHz
* at 5/0.5 um, so it is long and wide (336 um2 of gate) at the W/L that keeps vctrl where the
* dump amplifier and the cells need it. L = 4 against the footers' 0.5 costs the fine share some
* tracking over the corners, which the tuning tables take in.
XDIODE vctrl vctrl vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 mult=6 m=6 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 460 fF MIM beside about 6 pF of diode, header copy and fine footer gates
XFILTER vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1

* dump follower
* A PMOS follower sinks the dumped current and an amplifier sets its gate, so the dump node
* sits at the vctrl level at every code. A diode here sat 31 mV above vctrl at code 128, and
* the drains of the arriving cells carried that step into vctrl at each major carry.
* follower: lvt in its own well, 640 um for up to 450 uA at code 0, so that its gate stays at
* 0.2 V or more and the amplifier's pull-down stays saturated (20 um put it at 0.11 V)
XDUMPF vss dgate dump dump sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 mult=64 m=64 ad=2.9 as=2.9 pd=20.58 ps=20.58

* dump amplifier bias
* 2 DAC units (1.7 uA) into an NMOS diode at W/L = 8, near weak inversion, so that the tail's
* saturation voltage is only about 60 mV
XDBIASP dbias dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDBIASN dbias dbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dump amplifier
* The pair is lvt NMOS because vctrl sits as low as 0.71 V at code 0, where a standard pair's
* gate-source drop left the tail in triode, and as high as 1.05 V at code 255, where a PMOS pair's
* tail would meet the supply. Each side's PMOS diode is copied to the output, the vctrl side
* directly and the dump side through an NMOS mirror, so the output swings from 0.1 V to near vdd
* and reaches the follower's gate at every code.
* tail: twice the bias diode, 3.5 uA
XDTAIL dtail dbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDINREF dref vctrl dtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDINFB dfb dump dtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
* bleed of 8 DAC units (7 uA), so the follower stays on at the top code with the proportional cells up
* and its gate swings less between the top and bottom codes
XDBLEED dump dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fine header copy
* The diode's copy at full size and current, into a header diode at half the fine headers' W/L.
* At half the current its channel noise was a third of the bias path's at 10 MHz at ss, -40 C.
XPBN vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 mult=6 m=6 ad=4.06 as=4.06 pd=28.58 ps=28.58
XPBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 mult=2 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* stop clamps
* minimum devices, static
XOFFREF iref_dco en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFDAC iref_dac en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFVBP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFCTL vctrl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* empty the filters in about a microsecond while en is low
XOFFBN vbn_f enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFBP vbp_f en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFBPM vbp_m en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* filter fast charge
* The filters' poles would hold the ring short of its current for tens of microseconds after en
* rises, so switches across the three filter resistors close while the logic's fast is high: in
* its reset state and through the first unit of its start-up wait, once the supply is up and the
* bias runs. vbn_f sits near 0.95 V, where an lvt PMOS in its own well on vbn_m conducts well.
* vbp_f and the DAC gate line sit at 0.6 to 0.75 V, where such a switch was barely on and left the
* DAC gate line 13 mV short at the end of the wait at tt, so they take NMOS switches on fast.
* minimum inverter for the PMOS switch and the NMOS cancellers
XFASTINVN fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFASTINVP fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* about 2.5 kohm on, so 30 pF charges within 0.1 us once its source has settled
XFASTN vbn_f fast_b vbn_m vbn_m sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFASTP vbp_f fast vbp_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFASTD dacgate fast iref_dac vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second inverter, so that the PMOS switch's canceller turns on only once the switch is off
XFASTDLYN fast_late fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFASTDLYP fast_late fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* charge cancellers, drain and source on the filtered node, each turned on just after its switch
* opens, so that it takes up the channel charge that the opening leaves there. The PMOS one has
* the bias's ratio of 0.625 of its switch, the NMOS ones half their switch.
XFASTNX vbn_f fast_late vbn_f vbn_m sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
XFASTPX vbp_f fast_b vbp_f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFASTDX dacgate fast_b dacgate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
XCELL0 cell0 dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCELL1 cell1 dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCELL2 cell2 dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCELL3 cell3 dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCELL4 cell4 dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 mult=32 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCELL5 cell5 dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 mult=64 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCELL6 cell6 dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 mult=128 m=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCELL7 cell7 dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 mult=256 m=256 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* lvt, one size for every bit, so that every switch gate is the same load on its latch and all
* eight bits turn over together at a carry. Switches scaled with their cell current left the small
* bits about 70 ps ahead of bit 7 and kicked the phase by 0.61 of a decision at ss. Bit 7's cell
* then sits 0.15 V above vctrl and the small bits' cells close to it.
XON0 vctrl on_gate0 cell0 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDUMP0 dump dump_gate0 cell0 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XON1 vctrl on_gate1 cell1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDUMP1 dump dump_gate1 cell1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XON2 vctrl on_gate2 cell2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDUMP2 dump dump_gate2 cell2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XON3 vctrl on_gate3 cell3 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDUMP3 dump dump_gate3 cell3 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XON4 vctrl on_gate4 cell4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDUMP4 dump dump_gate4 cell4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XON5 vctrl on_gate5 cell5 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDUMP5 dump dump_gate5 cell5 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XON6 vctrl on_gate6 cell6 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDUMP6 dump dump_gate6 cell6 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XON7 vctrl on_gate7 cell7 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDUMP7 dump dump_gate7 cell7 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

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
* Bit k adds 2^(k-3) LSB. Every cell is built from the DAC's own 1/2 unit (half an LSB), so
* the weights follow the DAC over corners. A single longer device would sit in another model
* bin and drift against the unit.
* w0, an eighth of an LSB: four units in series act as one unit at four times the length
XPCELL0A pstack0a dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCELL0B pstack0b dacgate pstack0a vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCELL0C pstack0c dacgate pstack0b vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCELL0D pcell0 dacgate pstack0c vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* w1, a quarter of an LSB: two units in series
XPCELL1A pstack1 dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCELL1B pcell1 dacgate pstack1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* w2, half an LSB: one unit
XPCELL2 pcell2 dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* w3, one LSB: two units in parallel, as the DAC's bit 0
XPCELL3 pcell3 dacgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
