* Planq glitch-free clock multiplexer

* Inverter
.subckt mux_inv a y vdd vss wn=0.42 wp=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* Two-input NAND
.subckt mux_nand2 a b y vdd vss wn=0.42 wp=0.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* Flip-flop on the rising edge of c, q = not d, q held low while clr is high
* The clear holds only the output stage, so it is exact only while d is held high.
* In the multiplexer the flip-flop ahead holds d high for as long as both are cleared.
.subckt mux_dffr d q c clr vdd vss

* Sample while c is low
* minimum devices, d is a slow level
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 x c a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Precharge y while c is low, evaluate while high
* A high q dips while y falls after each rising edge. The strong evaluate stack here
* and the weak pull-down below keep that dip near 0.1 V.
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn3 b c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Drive q while c is high
* wide pull-up, q feeds the clock gate and the other side's clear
xp4 e y vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp5 q clr e vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* y next to q, so no charge is shared onto q at the clock edge
xn4 q y f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 f c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clear q
* minimum, the clear also cuts the pull-up
xn6 q clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Flip-flop on the rising edge of c, q = not d, q held high while clr is high
* The clear holds y low, which holds q high whatever the clock does, and y waits for
* the next rising edge after the clear ends.
.subckt mux_dffs d q c clr vdd vss

* Sample while c is low
* minimum devices, d is a slow level
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 x c a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Precharge y while c is low, evaluate while high
* small stacks, q drives only the next flip-flop
xp3 g c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4 y clr g vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3 b c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Clear y
* minimum, the clear also cuts the precharge
xn6 y clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive q while c is high
xp5 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4 q c f vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 f y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* Clock gate, clk = (ck and ck_on) or (ref and ref_on)
.subckt mux_gate ck ck_on ref ref_on clk vdd vss

* Ring path to the inner node
* ck and ref_on carry the ring's rising inner edge, ck and ck_on its falling one
xpck pm ck pc vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xprefe pc ref_on vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnck pm ck nc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xncke nc ck_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Reference path to the inner node
* 50 MHz, minimum width keeps the reference from modulating the ring edges
xpcke pm ck_on pc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpref pc ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnref pm ref nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefe nr ref_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Restore the polarity
* drives the output buffer's first stage
xpout clk pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout clk pm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt mux vdd vss rst_n ref ck sel clk

* Requests
* slow static net, minimum devices
xuseref sel rst_n use_ref vdd vss mux_nand2 wn=0.42 wp=0.42

* Delay the reset for a stopped ring
* rst_n turns the ring side off at the ring's next falling edge, so a high phase is never cut.
* The delayed copy clears the ring side asynchronously about 5 ns later, after the slowest
* ring has fallen, because a stopped ring cannot clock its own enable away.
xrd1 rst_n rst_b vdd vss mux_inv wn=0.42 wp=0.84
; 40 kohm and 0.2 pF, about 5 ns to half the supply at tt
xrdr rst_b rst_rc vss sky130_fd_pr__res_high_po w=0.69 l=80
xrdc rst_rc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrd2 rst_rc rst_late_b vdd vss mux_inv wn=0.42 wp=0.84
xrd3 rst_late_b rst_late vdd vss mux_inv wn=0.42 wp=0.84
xrd4 rst_late rst_late_n vdd vss mux_inv wn=0.42 wp=0.84

* Clear each side while the other side is on
* minimum devices, both nets move only at a switch or a reset
xrefoff ref_on ref_off vdd vss mux_inv wn=0.42 wp=0.84
xckclear rst_late_n ref_off ck_clear vdd vss mux_nand2 wn=0.42 wp=0.84

* Reference clock phase
* the reference arrives through 100 ohm, two flip-flops at 50 MHz
xrefn ref refn vdd vss mux_inv wn=0.42 wp=1

* Reference enable chain
xref1 use_ref ref_sync refn ck_on vdd vss mux_dffs
xref2 ref_sync ref_on refn ck_on vdd vss mux_dffr

* Ring clock phase
* sharp edges for the two single-phase flip-flops, with the gate's ck pair about 7.5 fF on the ring
xckn ck ckn vdd vss mux_inv wn=0.84 wp=2
* ckn runs to both flip-flops
cw_ckn ckn vss 2f

* Ring enable chain
* Both flip-flops fire on the rising edge of ckn, the falling edge of ck. A low rst_n holds
* the second one's input high, so ck_on falls at the next falling edge of ck.
xck1 sel ck_sync ckn ck_clear vdd vss mux_dffs
xcksyncb ck_sync ck_sync_b vdd vss mux_inv wn=0.42 wp=0.84
xckhold ck_sync_b rst_n ck_off vdd vss mux_nand2 wn=0.42 wp=0.84
xck2 ck_off ck_on ckn ck_clear vdd vss mux_dffr

* Enables across the cell
cw_ck_on ck_on vss 2f
cw_ref_on ref_on vss 2f

* Gate and output
* Each enable changes only while its own clock is low, one flip-flop delay after the falling edge.
xgate ck ck_on ref ref_on clk vdd vss mux_gate

.ends
