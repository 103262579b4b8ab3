* Planq clock multiplexer bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/mux.sp
.include ../cells/outbuf.sp
.include benches/drivers.sp
.option method=trap

* Timing
* The reference runs 50 ps a cycle slow against the 1 ns ring clock, so the select changes
* every four reference cycles meet the ring clock 200 ps later in phase each time.
.param tref=20.05n
.param tring=1n
.param tstart=90n
.param tstop=455.7n

* Supplies from power-up
* The bench drivers ramp with the core, as the crystal buffer and the ring would.
vcore vdd 0 pwl(0 0 5n 0 25n {vdd})
vbench vb 0 pwl(0 0 5n 0 25n {vdd})

* Ring clock through a driver
* Held high, stopped at the rail, until tstart, then 1000 MHz with 100 ps edges, and held
* high again from tstop, in the last high phase before the last reset.
vck ckp 0 pulse({vdd} 0 {tstart} 100p 100p {tring/2-100p} {tring})
bck cks 0 v={time > tstop ? v(vb) : v(ckp)}
xck vb 0 cks ck drive

* Reference through a driver and 100 ohm
vref refs 0 pulse(0 {vdd} 0 100p 100p {tref/2-100p} {tref})
xref vb 0 refs refd drive
rref refd ref 100

* Select from the reference domain
* Each change comes 0.5 ns after a reference rising edge. Groups of eight reference cycles
* start at cycle 5: select the ring, three resets while it is selected, select the reference.
vsel sels 0 pwl(0 0
+ {5*tref+0.5n} 0 {5*tref+0.6n} {vdd} {9*tref+0.5n} {vdd} {9*tref+0.6n} 0
+ {13*tref+0.5n} 0 {13*tref+0.6n} {vdd} {17*tref+0.5n} {vdd} {17*tref+0.6n} 0
+ {21*tref+0.5n} 0 {21*tref+0.6n} {vdd})
xsel vb 0 sels sel drive

* Resets
* Held from power-up to 60 ns with the ring stopped, then 4 ns resets while the ring is
* selected, each entered at its own phase after a ring source rising edge starts, 0.05 to
* 0.7 ns. The last reset meets a ring that stops high and lasts to the end, so the
* delayed clear hands the output to the reference.
.param r1={tstart+45.5n+0.05n} r2={tstart+57.5n+0.1n} r3={tstart+69.5n+0.2n}
.param r4={tstart+205.5n+0.3n} r5={tstart+217.5n+0.45n} r6={tstart+229.5n+0.7n}
.param r7={tstart+365.5n+0.05n}
vrst rsts 0 pwl(0 0 60n 0 60.1n {vdd}
+ {r1} {vdd} {r1+0.1n} 0 {r1+4n} 0 {r1+4.1n} {vdd}
+ {r2} {vdd} {r2+0.1n} 0 {r2+4n} 0 {r2+4.1n} {vdd}
+ {r3} {vdd} {r3+0.1n} 0 {r3+4n} 0 {r3+4.1n} {vdd}
+ {r4} {vdd} {r4+0.1n} 0 {r4+4n} 0 {r4+4.1n} {vdd}
+ {r5} {vdd} {r5+0.1n} 0 {r5+4n} 0 {r5+4.1n} {vdd}
+ {r6} {vdd} {r6+0.1n} 0 {r6+4n} 0 {r6+4.1n} {vdd}
+ {r7} {vdd} {r7+0.1n} 0)
xrst vb 0 rsts rst_n drive

* Device under test
* The multiplexer and buffer drive the 200 fF clock root.
xmux vdd 0 rst_n ref ck sel clk mux
xout vdd 0 clk clkout outbuf
cload clkout 0 200f

.control
set noaskquit
set num_threads=1
set wr_singlescale
* Use about 40 steps a ring cycle.
tran 10p 540n 0 25p
wrdata mux.txt v(clkout) v(ck) v(ref) v(sel) v(rst_n) v(vdd)
.endc
.end
