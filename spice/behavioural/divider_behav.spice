* Behavioural feedback divider

* fb follows the oscillator's phase divided by the ratio on msel and s, with no gate or bridge
* that would bound the time step. It rises delay oscillator cycles after a rising edge of ck1
* and stays high for a share duty of its period.
.subckt divider_behav ckin msel s0 s1 fb vdd vss phase delay=0.6 duty=0.45 edge=0.06

* input loads: the input inverter and the pins' gates, with the block's own route
Cg_ckin ckin vss 2.5f
Cw_ckin ckin vss 2f
Cg_msel msel vss 3f
Cg_s0 s0 vss 3f
Cg_s1 s1 vss 3f

* ratio, 4 (3 + msel) + s
* Round it: a ripple on the pins would move the divided phase by that share of the whole count,
* which after 200 reference cycles put 15 ps glitches on fb at ss.
Bratio ratio vss V = 12 + floor((4*v(msel,vss) + v(s0,vss) + 2*v(s1,vss)) / v(vdd,vss) + 0.5)

* count
* fb_b is low while the divided phase, counted from ck1's edge at a third of a cycle, lies in
* the first share duty of its cycle. Its edges take edge oscillator cycles from 10 to 90 %.
Bcount fb_b vss V = v(vdd,vss) * 0.5 * (1 - tanh(0.35 * v(ratio,vss) / (edge * sin(3.1415927*duty))
+ * (cos(6.2831853 * ((v(phase,vss) + 1/3 - delay) / v(ratio,vss) - duty/2)) - cos(3.1415927*duty))))

* output stage of the divider, into the fb route
XFBN fb fb_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFBP fb fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_fb fb vss 2f

.ends divider_behav
