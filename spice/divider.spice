* Dual-modulus feedback divider

* Sizes are in um and junction areas in um2, because the kit sets scale=1u.
* Junctions follow the 0.29 um diffusion rule: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
* Loads and delays quoted below come from the inverter table of make char at tt
* (Wn 1, Wp 2: 1.26 fF per um of gate, 42 ps into 10 fF) and from the count bench.

* TSPC flop, q_b = not d
.subckt divider_tspc d clock q_b vdd vss
* sample while clock is low
XMP1 a d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series, 2.3x the NMOS for equal edges
XMP2 x clock a vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMP1
XMN1 x d vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ single device, keeps the load on d small

* precharge and evaluate
XMP3 y clock vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge has half a period
XMN2 y x b vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ y falls within one gate delay, so the q_b dip stays above 1.3 V
XMN3 b clock vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMN2

* output latch
XMP4 q_b y vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives about 8 fF (next flop, inverters, route)
XMN4 q_b clock c vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weaker than XMN2, which keeps the dip shallow
XMN5 c y vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMN4
.ends divider_tspc

* TSPC flop with the modulus gate, q_b = not (b | (a & control))
.subckt divider_tspc_gate b a control clock q_b vdd vss
* sample while clock is low
XMP1 p1 b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series on the critical loop
XMP2 p2 a p1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP1
XMP3 p2 control p1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP1
XMP4 x clock p2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP1
XMN1 x b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ single device, as in divider_tspc
XMN2 x control n1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, not timing critical
XMN3 n1 a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMN2

* precharge and evaluate
XMP5 y clock vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in divider_tspc
XMN4 y x m vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as in divider_tspc
XMN5 m clock vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as in divider_tspc

* output latch
XMP6 q_b y vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as in divider_tspc
XMN6 q_b clock c vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in divider_tspc
XMN7 c y vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in divider_tspc
.ends divider_tspc_gate

* Inverter
.subckt divider_inv a y vdd vss wn=0.42 wp=0.84
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends divider_inv

* Static flop, positive edge
* Minimum widths throughout: the counter runs at f_in/4 or f_in/5, at most 625 MHz.
.subckt divider_dff d clock q q_b vdd vss
* local clock phase
XMP1 clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x NMOS for equal edges
XMN1 clock_b clock vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* master, open while clock is low
XMP2 master clock d vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, 2x NMOS
XMN2 master clock_b d vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP3 master_b master vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x NMOS for equal edges
XMN3 master_b master vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP4 master_hold master_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMP5 master clock_b master_hold vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMN4 master clock master_keep vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMN5 master_keep master_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* slave, open while clock is high
XMP6 slave clock_b master_b vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, 2x NMOS
XMN6 slave clock master_b vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP7 q slave vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next-state and compare gates, about 6 fF
XMN7 q slave vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XMP7
XMP8 slave_hold q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMP9 slave clock slave_hold vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMN8 slave clock_b slave_keep vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMN9 slave_keep q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* inverted output
XMP10 q_b q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMP7
XMN10 q_b q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMN7
.ends divider_dff

* y = not ((a1 & a2) | b)
.subckt divider_aoi21 a1 a2 b y vdd vss
XMP1 p a1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, 3x minimum
XMP2 p a2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMP1
XMP3 y b p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMP1
XMN1 y a1 n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two in series
XMN2 n a2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as XMN1
XMN3 y b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single device, minimum
.ends divider_aoi21

* y = not ((a1 & a2 & a3) | (b1 & b2))
.subckt divider_aoi32 a1 a2 a3 b1 b2 y vdd vss
XMP1 p a1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, 3x minimum
XMP2 p a2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMP1
XMP3 p a3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMP1
XMP4 y b1 p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMP1
XMP5 y b2 p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMP1
XMN1 y a1 n1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
XMN2 n1 a2 n2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMN1
XMN3 n2 a3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMN1
XMN4 y b1 n3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two in series
XMN5 n3 b2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as XMN4
.ends divider_aoi32

* y = not ((a1 & a2) | (b1 & b2 & b3) | (c1 & c2 & c3))
.subckt divider_aoi233 a1 a2 b1 b2 b3 c1 c2 c3 y vdd vss
XMP1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMP2 p1 a2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMP1
XMP3 p2 b1 p1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMP1
XMP4 p2 b2 p1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMP1
XMP5 p2 b3 p1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMP1
XMP6 y c1 p2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMP1
XMP7 y c2 p2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMP1
XMP8 y c3 p2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMP1
XMN1 y a1 n1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two in series
XMN2 n1 a2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as XMN1
XMN3 y b1 n2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
XMN4 n2 b2 n3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMN3
XMN5 n3 b3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMN3
XMN6 y c1 n4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMN3
XMN7 n4 c2 n5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMN3
XMN8 n5 c3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMN3
.ends divider_aoi233

.subckt divider ckin msel s0 s1 fb vdd vss
* input buffer
Xclock_in ckin clock_b vdd vss divider_inv wn=0.65 wp=1.3 $ 2.5 fF on the DCO tap
Xclock_drive clock_b clock vdd vss divider_inv wn=2 wp=5 $ 19 fF of flop gates and 8 fF of route, 100 ps rise and 75 ps fall

* prescaler, q1 q2 q3 step 100 110 011 001 then 000 (mc = 1) or 101 (mc = 0)
Xflop1 q2 q3 mc clock q1 vdd vss divider_tspc_gate
Xflop2 q1 clock q2_b vdd vss divider_tspc
Xflop3 q2_b clock q3 vdd vss divider_tspc
Xq2 q2_b q2 vdd vss divider_inv wn=0.65 wp=1 $ one gate in the critical loop, sized to the 5 fF it drives

* Clock the counter from q2, not q1. After q1 rises in the /4 cycle the prescaler
* still samples mc once more (state 101), so mc must not move until q2 rises.
Xcount_clock q2_b count_clock vdd vss divider_inv wn=1 wp=1.5 $ switches at 0.86 V, far below the 1.47 V floor of the q2_b dip
Xmsel_b msel msel_b vdd vss divider_inv $ static input, minimum

* program counter k, 0 to 2 (msel = 0) or 0 to 3
Xnext0 k1 msel_b k0 k0_next vdd vss divider_aoi21
Xnext1 msel k1 k0_b k0 k1_b k1_next_b vdd vss divider_aoi32
Xcount0 k0_next count_clock k0 k0_b vdd vss divider_dff
Xcount1 k1_next_b count_clock k1_b k1 vdd vss divider_dff

* modulus control, mc = (k < s)
Xcompare k1_b s1 k1_b k0_b s0 k0_b s1 s0 mc_b vdd vss divider_aoi233
Xmc mc_b mc vdd vss divider_inv wn=0.65 wp=1 $ settles 0.6 ns after the input edge at tt, used three periods later

* output buffer
Xfb_b k1 fb_b vdd vss divider_inv wn=0.65 wp=1 $ taper of 2.7 into Xfb
Xfb fb_b fb vdd vss divider_inv wn=1.5 wp=3 $ 65 ps rise (10 to 90 %) into a kit inverter and 8 fF of route

* wire loads inside the block, 0.2 fF/um of route
Cw_ckin ckin vss 2f
Cw_clock clock vss 8f
Cw_q1 q1 vss 2f
Cw_q2_b q2_b vss 3f
Cw_q2 q2 vss 2f
Cw_q3 q3 vss 2f
Cw_mc mc vss 4f
Cw_count_clock count_clock vss 4f
Cw_fb fb vss 2f
.ends divider
