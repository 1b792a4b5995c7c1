* Behavioural feedback divider

* Same state machine as the transistor divider, in XSPICE gates. The delay from
* the ckin rising edge to each fb edge sits in the output buffer, fitted to the
* transistor divider at tt. Inner gates take 1 ps, so that mc settles long
* before the prescaler samples it, as in the transistors.
*
* Fits from the count bench (--behavioural), in ps:
*   corner  fb_rise_delay  fb_fall_delay
*   tt      558            558
*   ss      759            756
*   ff      417            428
*
* adc_bridge passes the ckin edge at the first time step past the threshold, so
* the fb edges can be up to one step late. Hold the step at 2 ps or less where
* the delay matters.
.subckt divider_behav ckin msel s0 s1 fb vdd vss
+ fb_rise_delay=558p fb_fall_delay=558p fb_rise_time=80p fb_fall_time=65p level=1.8

* inputs
Ainputs [ckin msel s0 s1] [clock msel_d s0_d s1_d] divider_behav_in
.model divider_behav_in adc_bridge(in_low={level/2} in_high={level/2} rise_delay=1e-15 fall_delay=1e-15)

* prescaler, q1 q2 q3 step 100 110 011 001 then 000 (mc = 1) or 101 (mc = 0)
Aswallow [mc q3] swallow divider_behav_and
Anext1 [q2 swallow] q1_next divider_behav_nor
Aflop1 q1_next clock null null q1 q1_b divider_behav_flop
Aflop2 q1 clock null null q2 q2_b divider_behav_flop
Aflop3 q2 clock null null q3 q3_b divider_behav_flop

* program counter k on the rising edge of q2
Ahold0 [k1 ~msel_d] hold0 divider_behav_and
Anext0 [k0 hold0] k0_next divider_behav_nor
Aup1 [k0 ~k1] up1 divider_behav_and
Akeep1 [msel_d k1 ~k0] keep1 divider_behav_and
Anext1k [up1 keep1] k1_next divider_behav_or
Acount0 k0_next q2 null null k0 k0_b divider_behav_flop
Acount1 k1_next q2 null null k1 k1_b divider_behav_flop

* modulus control, mc = (k < s)
Aless1 [~k1 s1_d] less1 divider_behav_and
Aless2 [~k1 ~k0 s0_d] less2 divider_behav_and
Aless3 [~k0 s1_d s0_d] less3 divider_behav_and
Amc [less1 less2 less3] mc divider_behav_or

* fitted output delay
Adelay k1 fb_d divider_behav_delay
Aoutput [fb_d] [fb] divider_behav_out

.model divider_behav_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model divider_behav_and d_and(rise_delay=1p fall_delay=1p input_load=0)
.model divider_behav_or d_or(rise_delay=1p fall_delay=1p input_load=0)
.model divider_behav_nor d_nor(rise_delay=1p fall_delay=1p input_load=0)
.model divider_behav_delay d_buffer(rise_delay={fb_rise_delay} fall_delay={fb_fall_delay} input_load=0)
.model divider_behav_out dac_bridge(out_low=0 out_high={level} out_undef={level/2} t_rise={fb_rise_time} t_fall={fb_fall_time} input_load=0)
.ends divider_behav
