* Planq loop filter

* inverter
.subckt lf_inv in out vdd vss wn=0.5 wp=1
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lf_inv

* two-input nand
.subckt lf_nand2 a b out vdd vss
xmna out a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lf_nand2

* two-input nor
.subckt lf_nor2 a b out vdd vss
xmna out a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
.ends lf_nor2

* transmission gate
.subckt lf_tg a b en enb vdd vss wn=2 wp=4
xmn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lf_tg

* non-overlapping phases from ref
* phi1 follows ref high and phi2 ref low, each with a gap of about 0.3 ns. They stop while cmrun is
* low, and s1 and s2, the same phases for the switched network, stop while run is low.
.subckt lf_phases vdd vss ref run cmrun phi1 phi1b phi2 phi2b s1 s1b s2 s2b

* buffer the reference
xi0 ref refb vdd vss lf_inv wn=1 wp=2
xi1 refb refi vdd vss lf_inv wn=1 wp=2

* cross-coupled nor pair with delay lines for the gap
xn1 refb d2 r1 vdd vss lf_nor2
xn2 refi d1 r2 vdd vss lf_nor2
; the stages' own drawn wiring, about 20 fF each, sets the gap of about 0.3 ns at tt
xd1a r1 d1a vdd vss lf_inv
xd1b d1a d1 vdd vss lf_inv
xd2a r2 d2a vdd vss lf_inv
xd2b d2a d2 vdd vss lf_inv

* gate and drive the common-mode feedback clocks
xc1 r1 cmrun phi1b vdd vss lf_nand2
xb1b phi1b phi1 vdd vss lf_inv wn=1 wp=2
xc2 r2 cmrun phi2b vdd vss lf_nand2
xb2b phi2b phi2 vdd vss lf_inv wn=1 wp=2

* gate and drive the network phases
xg1 r1 run g1b vdd vss lf_nand2
xg2 r2 run g2b vdd vss lf_nand2
xs1a g1b s1 vdd vss lf_inv wn=2 wp=4
xs1b s1 s1b vdd vss lf_inv wn=2 wp=4
; the transfer phase drives 90 um of gate on each rail
xs2a g2b s2i vdd vss lf_inv wn=2 wp=4
xs2b s2i s2b vdd vss lf_inv wn=5 wp=10
xs2c s2b s2 vdd vss lf_inv wn=10 wp=20
.ends lf_phases

* steered charge pump
* Each side is a source and a sink of (4 + icp) units of about 1.25 uA. The current is steered to the
* sampling capacitors by up and dn, and to the dump node otherwise, so the sources never switch off.
.subckt lf_pump vdd vss ib upg upgb dng dngb dmp dmpb icp2 icp1 icp0 pp pn vdump

* mirror the pump bias, four units of 1.25 uA
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 m=4 ad=0.3 as=0.3 pd=2.64 ps=2.64 ; L = 2 um for matching and 1/f noise

* sink legs, four fixed units and the binary code
xmn0 ns ib vss vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 m=4 ad=0.3 as=0.3 pd=2.64 ps=2.64
xmn1 ns ib sn1 vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 m=1 ad=0.3 as=0.3 pd=2.64 ps=2.64
xmn2 ns ib sn2 vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 m=2 ad=0.3 as=0.3 pd=2.64 ps=2.64
xmn3 ns ib sn3 vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 m=4 ad=0.3 as=0.3 pd=2.64 ps=2.64
xsn1 sn1 icp0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 mV drop at 4 uA
xsn2 sn2 icp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 sn3 icp2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica legs into the source diode
xmr0 pd ib vss vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 m=4 ad=0.3 as=0.3 pd=2.64 ps=2.64
xmr1 pd ib sr1 vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 m=1 ad=0.3 as=0.3 pd=2.64 ps=2.64
xmr2 pd ib sr2 vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 m=2 ad=0.3 as=0.3 pd=2.64 ps=2.64
xmr3 pd ib sr3 vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 m=4 ad=0.3 as=0.3 pd=2.64 ps=2.64
xsr1 sr1 icp0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2 sr2 icp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr3 sr3 icp2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source mirror, 1:1
xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.2 V overdrive at 8 uA
xmps ps pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering switches
xsup ps upgb pp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, for low injection
xsdp ps dngb pn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsxp ps dmpb vdump vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsun ns upg pn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdn ns dng pp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsxn ns dmp vdump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lf_pump

* common-mode references
* vcm, the outputs' common mode, sits at 0.56 of the supply, about 15 kohm from each rail, 30 uA. The
* ring's V-to-I tails leave saturation below about 0.7 V on a gate at slow and cold, so vcm - 0.25 V
* must stay above it. vin, the switched network's level, sits at 0.15 of the supply.
.subckt lf_ladder vdd vss vcm vin
xr0 vss vin vss sky130_fd_pr__res_high_po w=1.41 l=36
xr1 vin t1 vss sky130_fd_pr__res_high_po w=1.41 l=31.2
xr2 t1 vcm vss sky130_fd_pr__res_high_po w=1.41 l=67.2
xr3 vcm t2 vss sky130_fd_pr__res_high_po w=1.41 l=52.8
xr4 t2 vdd vss sky130_fd_pr__res_high_po w=1.41 l=52.8

* decouple against switched-capacitor kicks
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=3 ; 2.4 pF
xc2 vin vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=3 ; 2.4 pF
.ends lf_ladder

* preset ladder
* Taps at 0.42, 0.56 and 0.70 of the supply, centred on vcm, so preset 10 holds vd = -0.5 V
* at 1.8 V. The op amp's outputs keep some conductance with their inputs tied, so the taps need
* under 2 kohm. The ladder is on only while preset is asserted, 0.45 mW.
.subckt lf_preset_ladder vdd vss on onb vlo vmid vhi
xst top onb vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; 2.5 times the nfet, equal drops
xsb bot on vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 15 mV at 0.25 mA
xr1 bot t1 vss sky130_fd_pr__res_high_po w=5.73 l=36.7 ; 0.75 V segment
xr2 t1 vlo vss sky130_fd_pr__res_high_po w=5.73 l=10
xr3 vlo vmid vss sky130_fd_pr__res_high_po w=5.73 l=15.8 ; 0.25 V segment
xr4 vmid vhi vss sky130_fd_pr__res_high_po w=5.73 l=15.8
xr5 vhi t2 vss sky130_fd_pr__res_high_po w=5.73 l=10
xr6 t2 top vss sky130_fd_pr__res_high_po w=5.73 l=23.3 ; 0.54 V segment
.ends lf_preset_ladder

* one side of the switched-capacitor network
* The pump charge on cs reaches vg while ref is low. cr moves charge from x to vg each cycle,
* the switched resistor 1/(cr*fref) of the filter's zero and pole. ca carries vin to vg, which
* holds the virtual ground's common mode without touching the differential charge.
.subckt lf_side vdd vss p vg out x vin vset s1 s1b s2 s2b hl hlb ps psb

* capacitors
xcs p vss sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 ; Cs 1.2 pF
xcr r vss sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 ; Cr 1.2 pF, equal to Cs
xca a vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; Ca 0.2 pF
xcp vg out sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 ; Cp 1.2 pF, equal to Cs, so the network's pole a*(1 - Cs/Cp) sits at zero
xcz x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15 ; Cz 27 pF

* transfer while ref is low
* The network sits at vin, 0.15 of the supply, where an nmos switch alone is strongly on at every
* corner. A mid-rail transmission gate has both devices near threshold at ss, -40 C and 1.71 V.
* Cs's gate is split in two, with the middle held at vin while it is open, because a Cs railed
* before hold otherwise leaks through the open gate into the virtual ground at ff and 125 C.
; 8 um, about 150 ohm at ss and -40 C
xt1 p s2 middle vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1b middle s2 vg vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1c middle s2b vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 r s2 vg vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt3 a s2 vg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sample while ref is high
xt4 r s1 x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5 a s1 vin vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* short cs in hold
xt6 p hl vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58


* preset the integrator, and start cs and cr at vin
* vg holds no resistive tie. With the op amp's offset across it, a tie would pass a current that
* the integrator holds as a ramp of vd while hold stops the loop.
xt7 vg ps vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt8 x ps vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt10 p ps vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt11 r ps vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt9 out vset ps psb vdd vss lf_tg wn=4 wp=8
.ends lf_side

* loop filter
.subckt loopfilter vdd vss ref up dn icp2 icp1 icp0 preset1 preset0 hold ib_pump ib_amp vcp vcn

* control decode
xd1 preset1 preset0 pre_n vdd vss lf_nor2
xd2 pre_n prb vdd vss lf_inv
xd3 prb hold run vdd vss lf_nor2
xd4 run blk vdd vss lf_inv
xd5 prb prbn vdd vss lf_inv
xd6 prbn prs vdd vss lf_inv wn=1 wp=2
xd7 prs prsb vdd vss lf_inv wn=1 wp=2
xd8 hold holdb vdd vss lf_inv
xd9 holdb hl vdd vss lf_inv
xd10 hl hlb vdd vss lf_inv
xd11 preset1 p1b vdd vss lf_inv
xd12 p1b p1 vdd vss lf_inv
xd13 p1 p1n vdd vss lf_inv

* pump controls, stopped by hold or preset
xu1 up run upn vdd vss lf_nand2
xu2 upn upg vdd vss lf_inv
xu3 upg upgb vdd vss lf_inv
xv1 dn run dnn vdd vss lf_nand2
xv2 dnn dng vdd vss lf_inv
xv3 dng dngb vdd vss lf_inv
xw1 upg dng dmp vdd vss lf_nor2
xw2 dmp dmpb vdd vss lf_inv

* blocks
* The common-mode feedback stops in preset, because the preset taps hold the outputs and its
* refresh would otherwise wind up and pump charge into vcm.
xph vdd vss ref run prbn phi1 phi1b phi2 phi2b s1 s1b s2 s2b lf_phases
xpu vdd vss ib_pump upg upgb dng dngb dmp dmpb icp2 icp1 icp0 pp pn vin lf_pump
xla vdd vss vcm vin lf_ladder
xlp vdd vss prs prsb plo pmid phi lf_preset_ladder

* preset targets, vd = vcp - vcn = -0.5 V for preset 10, else 0
xm1 pmid setn p1n p1 vdd vss lf_tg wn=4 wp=8
xm2 plo setn p1 p1n vdd vss lf_tg wn=4 wp=8
xm3 pmid setp p1n p1 vdd vss lf_tg wn=4 wp=8
xm4 phi setp p1 p1n vdd vss lf_tg wn=4 wp=8

* network, the op amp output outp drives vcn
xsp vdd vss pp vgp vcn xp vin setp s1 s1b s2 s2b hl hlb prs prsb lf_side
xsn vdd vss pn vgn vcp xn vin setn s1 s1b s2 s2b hl hlb prs prsb lf_side

* op amp and common-mode feedback
xop vdd vss vgn vgp vcn vcp cmc ib_amp vbp lf_ota
xcm vdd vss vcn vcp cmc vcm vbp phi1 phi1b phi2 phi2b holdb lf_cmfb

* hold the common-mode control at its replica bias in preset
xcp cmc vbp prs prsb vdd vss lf_tg wn=1 wp=2
.ends loopfilter

.subckt lf_ota vdd vss inp inn outp outn cmc ib vbp

* pmos input pair, so that the virtual grounds sit at vin with the switches

* reference diode and the tail's bias, 50 uA for 10 uA in
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmleg ptail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtdio ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail, 60 units for 750 uA, L 1 for output resistance
* The drawn outputs carry about 0.45 pF to the rails, and 40 units left 1.7 % of the transfer at
* ss, -40 C and 1.71 V against 0.5 % with 60.
xmtail tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=60 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input halves, about 1 uA/um at L 0.3, which leaves the tail 0.25 V at ss, -40 C and 1.71 V
xm1a foldn inp tail vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 m=30 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1b mirrorp inp tail vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 m=30 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2a foldp inn tail vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 m=30 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2b mirrorn inn tail vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 m=30 ad=1.74 as=1.74 pd=12.58 ps=12.58

* recycling mirrors, 1:3
* Each input device is split in two. One half drives its own folding node and the other a 1:3
* mirror into the opposite one, which about doubles the transconductance for the tail current.
xm3b mirrorp mirrorp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3a foldp mirrorp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4b mirrorn mirrorn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4a foldn mirrorn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=45 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos cascodes, the folding nodes near 0.3 V
xm5p outp ncasc foldp vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5n outn ncasc foldn vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos cascodes
xm6p outp pcasc srcp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.4 m=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6n outn pcasc srcn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.4 m=15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* top sources on cmc
* L 0.5 keeps cmc's gate load small against the 0.1 pF sense capacitors. At L 1 the output common
* mode settled over several nanoseconds after each phase.
xm7p srcp cmc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm7n srcn cmc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pmos cascode bias, a diode over a triode device, about 0.35 V across the top sources
xmpsink pcasc ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmptop pmid pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdio pcasc pcasc pmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos cascode bias, a diode over a long triode device
xmnsrc ncasc ptail vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmndio ncasc ncasc nmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbot nmid ncasc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* replica half circuit, one fifteenth of one side
* vbp is the gate voltage that sources one side's folded current with the outputs at any level,
* so cmc sits on vbp when the outputs are at their common-mode target. The replica input devices
* hang on both inputs, which lets vbp follow the input common mode.
xmrtail rtail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmr1p rmirror inp rtail vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr1n rmirror inn rtail vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr2p rfold inp rtail vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr2n rfold inn rtail vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr3b rmirror rmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr3a rfold rmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr5 vbp ncasc rfold vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr6 vbp pcasc rsrc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr7 rsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bias decoupling, 0.2 pF on the cascode gates and 1 pF on vbp
xcpcasc vdd pcasc sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcncasc ncasc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends lf_ota


.subckt lf_cmfb vdd vss outp outn cmc vcm vbp phi1 phi1b phi2 phi2b holdb

* vcm decoupling, 1 pF against the refresh charge on a high-impedance divider
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* sense capacitors, 0.1 pF
xcsp outp cmc sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn outn cmc sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* refresh capacitors, 0.1 pF like the sense capacitors
xcrp ptop pbot sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrn ntop nbot sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* phi2 precharge to vcm and vbp
* Precharge on phi2 and share on phi1, while the op amp only holds its output.
* This keeps the refresh load and its kick out of the phi2 settling. The gates
* are 1.5/3 um because minimum gates at mid-rail left the sharing unfinished
* within a phase at ss.
xs1n ptop phi2 vcm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1p ptop phi2b vcm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2n ntop phi2 vcm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2p ntop phi2b vcm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3n pbot phi2 vbp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs3p pbot phi2b vbp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs4n nbot phi2 vbp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs4p nbot phi2b vbp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* phi1 share with the sense capacitors
xs5n ptop phi1 outp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs5p ptop phi1b outp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs6n ntop phi1 outn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs6p ntop phi1b outn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs7n pbot phi1 cmc vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs7p pbot phi1b cmc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs8n nbot phi1 cmc vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs8p nbot phi1b cmc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* dc keepers
* A DC solve sees cmc only through capacitors. These long devices tie cmc to its replica bias and
* the outputs to vcm, so the solve lands with the op amp active and the outputs near vcm. The op
* amp drives the outputs' share, well under a microampere, without a ramp of vd in hold.
* cmc's keeper, about 250 kohm, would drain the sense capacitors' charge within a microsecond once
* the clocks stop, and leave the outputs' common mode to creep through the 10 us of hold. A small
* switch on its vbp side opens it in hold, so that the sense capacitors hold the common mode. The
* switch's own kick lands on vbp's 1 pF and on the keeper's far end, not on cmc.
xkc cmc vdd kmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkcs kmid holdb vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, for a small kick
xkp outp vdd vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkn outn vdd vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends lf_cmfb
