* cells for the operating-point check tests
.subckt inverter vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
.subckt wide vdd vss a
+ b c
r1 a b 1k
r2 b c 1k
.ends
