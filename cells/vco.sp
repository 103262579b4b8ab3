* Planq ring oscillator

* Current-starved inverter with its band capacitors
* A band capacitor is connected while its sel input is high. The switch sits on the
* bottom plate, so an open switch leaves only the plate's small series junction on the ring.
* Each side starves through two devices in parallel, one on a filtered static line and one
* on the control line, so that only the control share of the current carries unfiltered noise.
* A longer or wider starving device couples the switched node to its line through its gate
* and makes the top band run unstarved, so the static devices stay small at 2x Lmin.
.subckt vco_stage in out vdd vss static_p control_p static_n control_n sel2 sel1 sel0
* starving devices
xps_static top static_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 12x its line diode, 2x Lmin
xps_control top control_p vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.3 ad=27.84 as=27.84 pd=192.6 ps=192.6 ; 2x its line diode
xns_static bottom static_n vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.3 ad=3.13 as=3.13 pd=22.18 ps=22.18 ; 12x its line diode, 2x Lmin
xns_control bottom control_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 3x its line diode, L 1 for flicker
* switches, wide enough that the starving devices set the slew
xpw out in top vdd sky130_fd_pr__pfet_01v8 w=34 l=0.15 ad=9.86 as=9.86 pd=68.58 ps=68.58
xnw out in bottom vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
* binary band capacitors, about 27, 54 and 108 fF
xc2 out plate2 sky130_fd_pr__cap_mim_m3_1 w=7.19 l=7.19
xc1 out plate1 sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03
xc0 out plate0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* fixed load, about 30 fF, sets the spread of the bands
xcf out vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
* bottom-plate switches, under 10 ps of RC on each capacitor
xk2 plate2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
xk1 plate1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.8 as=0.8 pd=6.08 ps=6.08
xk0 plate0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
.ends

* Static inverter
.subckt vco_inv in out vdd vss wn=1 wp=2
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

.subckt vco vdd vss vcp vcn band2 band1 band0 ib_vco ck ckout

* Bias reference
xref_diode ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; long L for flicker and matching
xref_cap ib_vco vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pF against ring kickback

* Static lines
* Filter each static line after its last diode. The lines carry no control current, so their
* 16 kHz poles stay out of the loop. They settle in about 50 us after the bias starts, which
* the start-up sequence must wait out before its band search.
xstatic_sink static_p_raw ib_vco vss vss sky130_fd_pr__nfet_01v8 w=88 l=2 ad=25.52 as=25.52 pd=176.58 ps=176.58 ; 2.2x ib_vco
xstatic_pd static_p_raw static_p_raw vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 1/12 of a stage's device
xstatic_rp static_p_raw static_p vss sky130_fd_pr__res_high_po w=0.35 l=500 ; about 500 kohm
xstatic_cp vdd static_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 20 pF to vdd
xstatic_src static_n_raw static_p_raw vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 1:1 copy
xstatic_nd static_n_raw static_n_raw vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.3 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; 1/12 of a stage's device
xstatic_rn static_n_raw static_n vss sky130_fd_pr__res_high_po w=0.35 l=500 ; about 500 kohm
xstatic_cn vss static_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 20 pF

* Degenerated control pair
* Each side has its own tail, so the resistor carries only the signal current vd/R. The tails
* hang on a filtered copy of ib_vco, which carries no control current either.
* A gate below about 0.7 V drops its tail out of saturation at slow and cold. The loop filter
* holds the control common mode at 0.56 of the supply for this.
xctl_rt ib_vco tail_bias vss sky130_fd_pr__res_high_po w=0.35 l=500 ; about 500 kohm
xctl_ct vss tail_bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 10 pF, 32 kHz
xctl_tp source_p tail_bias vss vss sky130_fd_pr__nfet_01v8 w=22 l=2 m=15 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 8.25x ib_vco
xctl_tn source_n tail_bias vss vss sky130_fd_pr__nfet_01v8 w=22 l=2 m=15 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 8.25x ib_vco
xctl_mp control_p vcp source_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide and short for a low gate voltage and gate load
xctl_mn vdd vcn source_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide and short for a low gate voltage and gate load
xctl_rs source_p source_n vss sky130_fd_pr__res_high_po w=0.35 l=3.4 ; about 3.4 kohm, sets kv

* Control lines
* The control current is tail + vd/R, about 0.25 to 1.75 of the tail over the range, and
* sets about 40 % of the ring current at mid range.
xctl_pd control_p control_p vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 1/2 of a stage's device
xctl_pm control_n control_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 2/3 copy
xctl_nd control_n control_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/3 of a stage's device, L 1 for flicker

* Band decode
* A low band bit connects its capacitors, so code 7 is the fastest band.
* minimum inverters on static lines
xsel2 band2 sel2 vdd vss vco_inv wn=1 wp=2
xsel1 band1 sel1 vdd vss vco_inv wn=1 wp=2
xsel0 band0 sel0 vdd vss vco_inv wn=1 wp=2

* Ring
xstage1 n3 n1 vdd vss static_p control_p static_n control_n sel2 sel1 sel0 vco_stage
xstage2 n1 n2 vdd vss static_p control_p static_n control_n sel2 sel1 sel0 vco_stage
xstage3 n2 n3 vdd vss static_p control_p static_n control_n sel2 sel1 sel0 vco_stage
* estimated ring wiring, 8 fF each
cw_n1 n1 vss 8f
cw_n2 n2 vss 8f
cw_n3 n3 vss 8f

* Output stage
* small first inverter to keep the ring load light, then a fanout of two
xo1 n3 tap1 vdd vss vco_inv wn=1 wp=2
xo2 tap1 tap2 vdd vss vco_inv wn=2 wp=4
* divider input, 20 fF
xo3 tap2 ck vdd vss vco_inv wn=4 wp=8
* mux input, 10 fF
xo4 tap2 ckout vdd vss vco_inv wn=2 wp=4

.ends
