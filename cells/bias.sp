* Planq bias

.subckt bias vdd vss en ib_pump ib_amp ib_vco

* enable inverters
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
xkick_p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 0.2 pF kick
xkick_n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives 0.2 pF kick

* beta multiplier for ib_amp
xamp_p1 amp_n amp_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 ; W/L 20 keeps amp_p above 0.45 V at ss -40 C
xamp_p2 amp_p amp_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 ; W/L 20 keeps amp_p above 0.45 V at ss -40 C
xamp_n1 amp_n amp_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W/L 1, strong inversion
xamp_n2 amp_p amp_n amp_s vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 ; K = 4
xamp_r amp_s vss vss sky130_fd_pr__res_high_po w=0.69 l=24.3 ; 12 kohm sets 10 uA

* ptat core
xptat_p1 ptat_n ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 ; long L for mirror ratio
xptat_p2 ptat_p ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 ; long L for mirror ratio
xptat_n1 ptat_n ptat_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=5 ; moderate inversion at 3.5 uA
xptat_n2 ptat_p ptat_n ptat_s vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 ; K = 4
xptat_r ptat_s vss vss sky130_fd_pr__res_high_po w=0.69 l=28.4 ; 13.9 kohm sets 3.5 uA

* ctat loop and sum
* Take the ctat term from a PMOS source-gate voltage across the resistor string. An NMOS
* gate-source term leaves no drain headroom under the 1 V PMOS mirror at 1.71 V.
* Break the ctat device drain while disabled. Its well sits on ctat, and sum_p is then
* held at vdd, which would forward-bias the drain junction into the resistor string.
* Its gate rides on en_b, ground while enabled, so it turns off as well.
xsum_sink sum_p ptat_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 ; 2.4 x ptat core, sets the ptat share
xctat_switch sum_p en ctat_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; under 10 mV drop at 8.5 uA
xctat_sense ctat_drain en_b ctat ctat sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 ; low density for a steep ctat slope
xsum_mirror ctat sum_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 ; matches the ib_vco copy
xctat_r1 ctat ctat_r1 vss sky130_fd_pr__res_high_po w=0.69 l=45 ; four 22 kohm segments
xctat_r2 ctat_r1 ctat_r2 vss sky130_fd_pr__res_high_po w=0.69 l=45 ; four 22 kohm segments
xctat_r3 ctat_r2 ctat_r3 vss sky130_fd_pr__res_high_po w=0.69 l=45 ; four 22 kohm segments
xctat_r4 ctat_r3 vss vss sky130_fd_pr__res_high_po w=0.69 l=45 ; four 22 kohm segments

* outputs
xout_vco ib_vco sum_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 ; 1:1 with the sum, L 4 for compliance
xout_pump ib_pump sum_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 ; 1:4 with the sum
xout_amp ib_amp amp_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 ; 1:1 with the beta multiplier

* start-up
* Kick start high through the capacitor. The pull-up alone takes about 0.3 us to
* charge its own gate capacitance.
xkick start en_buf sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; lifts start to about 1.6 V
xpull_1 pull_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; W 0.5, since W 0.42 and W 1 at L 20 fail the model check at ss
xpull_2 start en_b pull_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; two in series hold it under 0.5 uA

* Release the injectors only when all three loops run, so the sense devices sit in series.
xsense_amp start amp_n sense_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; amp_n above 0.8 V
xsense_ctat sense_mid ctat sense_low vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ctat above 0.8 V
xsense_ptat sense_low ptat_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; ptat_n down to 0.45 V at 125 C
xinject_amp amp_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; narrow, L 1 for a fast kick
xinject_ptat ptat_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 2 trims the ptat overshoot
xinject_sum sum_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; narrow, L 1 for a fast kick
xstart_reset start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch

* disable clamps
xoff_amp_p amp_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch
xoff_ptat_p ptat_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch
xoff_sum_p sum_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch
xoff_amp_n amp_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch
xoff_ptat_n ptat_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch

.ends bias
