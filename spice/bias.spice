* Beta-multiplier bias
.subckt bias en fast iref_dco iref_dac vdd vss

* Enable inverter
* minimum device, drives five gates
XMN_INV disable en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* twice the NMOS width for a balanced threshold
XMP_INV disable en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Core mirror
* 20 uA at 4 uA/um, gm/ID 10.5 at L = 1 um (vdsat near 0.2 V)
XMN_DIODE ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
* four fingers of the diode unit (K = 4), 1 uA/um, gm/ID near 17
XMN_RATIO pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=4
* 1 uA/um, gm/ID 10.5 at L = 1 um, vsg near 1.17 V leaves 0.5 V across the ratio device
XMP_DIODE pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
* same as the diode, 1:1
XMP_MIRROR ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* Degeneration resistor
* The 300 ohm/sq poly is used rather than xhigh_po because its positive temperature
* coefficient offsets part of the mobility drift, where xhigh_po would add to it.
* about 4.1 kohm carries 20 uA across the 83 mV gate difference of the K = 4 pair, length set at tt
XR_DEGEN degen vss vss sky130_fd_pr__res_high_po_0p35 l=3.15

* Filtered reference
* A .noise run put the beta multiplier's own devices at 95 % of the DCO's frequency noise from
* the bias path, so its current is copied into a degenerated diode and reaches the output mirrors
* through a low-pass RC near 15 kHz. With 0.3 V across each source resistor the mirrors turn
* gate noise into current about four times less than at gm/ID 10, which keeps the filter
* resistor's own noise small. The pole is slow (about 11 us), so a switch across the resistor lets the
* copy charge the capacitor directly while the logic's fast is high.
* 1:1 copy of the core current, 20 uA
XMP_COPY nref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
* the output unit, 4 uA/um at L = 1. At L = 2 the output mirrors' drains added enough capacitance
* to raise the carry kick at ss from 0.47 to 0.51 of a decision.
XMN_REF nref nref sref vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
* 15 kohm unit, 0.3 V at 20 uA
XR_REF sref vss vss sky130_fd_pr__res_high_po_0p35 l=13.7
* 1.19 Mohm by the kit's model at 30 C
XR_FILT nref nfilt vss sky130_fd_pr__res_xhigh_po_0p35 l=208
* 9 pF of gate in inversion
XC_FILT vss nfilt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 mult=3 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Fast charge
* The logic holds fast high in its reset state and through every unit of its start-up wait but
* the last, so the switch acts once the supply is up, with en tied high as well as after en
* rises, and opens a unit (1 us) before the wait ends.
* minimum inverter for the switch's gate
XMN_FASTINV fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMP_FASTINV fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* lvt PMOS in its own well on nref, because both ends sit near 1 V: the standard PMOS, or a well
* on vdd, left it nearly off at ss cold. 6 um leaves less charge to cancel than 10 um, and
* 4 um let the filter lag the reference at ss.
XMP_FAST nfilt fast_b nref nref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
* second inverter, so that the canceller turns on only once the switch is off
XMN_FASTDLY fast_late fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMP_FASTDLY fast_late fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* charge canceller, drain and source on the filter, so that it takes up the channel charge that
* the opening leaves there. Sized in the start-up bench: half the switch left +0.03 % at tt, ss
* and ff, and 3.75 um leaves under 0.01 %.
XMP_FASTX nfilt fast_late nfilt nref sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.35 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nf=1

* Output mirrors
* five reference units, each with its own source resistor: 99.2 uA at tt, 100.9 uA at ss (105 C,
* 1.71 V) and 97.3 uA at ff (-40 C, 1.89 V) in the start-up bench
XMN_DCO iref_dco nfilt sdco vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 nf=5
XR_DCO0 sdco vss vss sky130_fd_pr__res_high_po_0p35 l=13.7
XR_DCO1 sdco vss vss sky130_fd_pr__res_high_po_0p35 l=13.7
XR_DCO2 sdco vss vss sky130_fd_pr__res_high_po_0p35 l=13.7
XR_DCO3 sdco vss vss sky130_fd_pr__res_high_po_0p35 l=13.7
XR_DCO4 sdco vss vss sky130_fd_pr__res_high_po_0p35 l=13.7
* one reference unit: 19.7, 20.0 and 19.4 uA at tt, ss and ff
XMN_DAC iref_dac nfilt sdac vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XR_DAC sdac vss vss sky130_fd_pr__res_high_po_0p35 l=13.7

* Start-up
* long and narrow, 1.4 uA into the detector once running
XMP_PULLUP kick disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* pulls the PMOS gates down until the core conducts
XMN_KICK pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* holds kick near vss against the pull-up once ngate is up
XMN_DETECT kick ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* keeps the kick off while disabled
XMN_CLEAR kick disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Shut-off switches
* lifts the PMOS gates to vdd while en is low
XMP_OFF pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* grounds the NMOS gates while en is low
XMN_OFF ngate disable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMN_OFFREF nref disable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* empties the filter capacitor in about half a microsecond, so the mirrors carry no current while
* en is low, and slowly, so a glitch on en barely moves it
XMN_OFFFILT nfilt disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Wire loads
* 30 um of route to five gates, 0.2 fF/um
Cw_ngate ngate vss 6f
* 20 um of route, 0.2 fF/um
Cw_pgate pgate vdd 4f
* 10 um of route, 0.2 fF/um
Cw_degen degen vss 2f
* 10 um of route, 0.2 fF/um
Cw_kick kick vss 2f
* 25 um of route, 0.2 fF/um
Cw_disable disable vss 5f
* 20 um of route, 0.2 fF/um
Cw_nref nref vss 4f
* 30 um of route to two gates, 0.2 fF/um
Cw_sdco sdco vss 6f
* 20 um of route, 0.2 fF/um
Cw_fast_b fast_b vss 4f
* 10 um of route, 0.2 fF/um
Cw_fast_late fast_late vss 2f
* 100 um of route to the DCO, 0.2 fF/um
Cw_iref_dco iref_dco vss 20f
* 100 um of route to the DCO, 0.2 fF/um
Cw_iref_dac iref_dac vss 20f

.ends bias
