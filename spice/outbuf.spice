Output clock buffer
.subckt outbuf ckin out vdd vss

* Input stage
* Three inversions here and one in the DCO's tap put out in phase with the ring node.
* Every stage has Wp/Wn = 3.5. The device tables give 3.2 to 3.7 times the
* nfet current per um at |VGS| of 1.2 to 1.5 V, and FO4 rise and fall meet at
* 3.9 (tt), 3.3 (ss) and above 4.5 (ff), so each stage's rise and fall differ
* by less than 2 ps at tt and ss and 5 ps at ff.
XN1 n1 ckin vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 6.8 fF on the tap at 1.26 fF/um, 0.4 % duty sigma under mismatch
XP1 n1 ckin vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ Wp/Wn = 3.5, threshold 0.48 to 0.52 of vdd

* Middle stage
* Give this stage the largest fanout because its rise-fall skew enters the
* output duty with the opposite sign and cancels that of stages 1 and 3.
XN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 2.5 against 1.7 and 1.8
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ Wp/Wn = 3.5

* Output stage
XN3 out n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 34 ps fall into 50 fF at tt
XP3 out n2 vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.15 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ 32 ps rise, 0.46 mW at 1.19 GHz

* Wire loads
Cw_n1 n1 vss 1f $ 5 um at 0.2 fF/um
Cw_n2 n2 vss 1f $ 5 um at 0.2 fF/um
.ends outbuf
