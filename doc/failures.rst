Design failures
===============

Each entry is a failure met while the first loop was brought up, with its cause
and its fix.

Behavioural loop locked 19° early
---------------------------------
The behavioural loop settled with the divided edge 3.9 ns after the reference
instead of 5 ns. The XSPICE flip-flop standing for the detector latch has rise
and fall delays of its own, 1 ns by default, on top of its clock delay. Every
delay of the behavioural gates is now set explicitly.

Behavioural op amp could not be preset
--------------------------------------
A stand-in op amp written as an ideal voltage source held its outputs against
the preset switches, so preset 10 gave vd = 0. The preset forces the outputs
through the reference ladder and relies on the op amp's high output
resistance. Stand-ins for the op amp are now transconductors with an output
resistance.

Loop filter bench stopped with a time step too small
----------------------------------------------------
The loop filter's unit bench failed at 0.96 µs, when the reference edge fell
on the same instant as the edges of the up and down stimuli. Moving the
reference by 0.3 ns cleared it. Bench stimuli are no longer aligned to the
reference edges.

Bias: CTAT resistor across the PTAT diode
-----------------------------------------
A CTAT resistor placed across the PTAT beta multiplier's diode changed the
branch ratio inside that loop. At tt the circuit had no operating point but
zero, and the current rose 285 % at 125 °C. The CTAT term is now generated
outside the PTAT loop.

Bias: NMOS CTAT follower without headroom
-----------------------------------------
An NMOS gate-source CTAT term had no drain headroom under a PMOS diode at ss,
-40 °C and 1.71 V, because pfet_01v8's threshold is near 1 V. A three-stage
loop that fitted slewed its 10 pF gate node for 2.5 µs. The CTAT term is now
sensed by a PMOS common-gate stage that sums into one node.

Bias: start-up sense too weak
-----------------------------
The start-up node stayed at 1.0 V and the outputs came out at twice their
value, because a W/L 2 sense device could not sink the pull-up current. The
sense device is W/L 20.

Bias: supply current with en low
--------------------------------
The CTAT PMOS, with its well on its source, had its drain clamped to vdd when
disabled, which forward-biased the junction and drew 12 µA. An NMOS switch in
its drain now opens with en low.

Bias: start-up too slow and overshooting
----------------------------------------
A long pull-up alone took 0.3 µs to charge its own gate, and a short PTAT
injector overshot ib_vco 6.3 times. A kick capacitor driven from the buffered
en starts the loops, and the injector at L = 2 µm keeps the overshoot to 3.6
times.

VCO: tuning curve expanding at the top
--------------------------------------
At a control common mode of 0.9 V the first V-to-I's gain rose 1.8 times at
vd = +0.5 V, because the lower gate starved its tail into triode. Wide,
low-density tails fixed it. The control common mode must stay at 0.9 V or
above, because nfet_01v8 needs about 0.55 V of gate-source voltage at these
densities.

VCO: PMOS diode load pushed the control pair into triode
--------------------------------------------------------
A pfet_01v8 diode load drops 1.1 to 1.2 V and left the pair's drain below its
source. The pair's current is folded into a cascoded PMOS source instead.

VCO: bias filter added noise
----------------------------
An RC filter of 90 kΩ and 1.8 pF on the starving bias put its pole near 1 MHz
and added the resistor's own noise. The resistor was removed, and a 0.2 pF
capacitor stays for decoupling.

VCO: mismatched lengths in the starving mirror
----------------------------------------------
Bias diodes at L = 2 µm mirroring starving devices at L = 0.3 µm cut the ring
current by 35 % and moved the duty to 41 %, because the threshold depends on
length. The diodes have the starving devices' length.

MASH: Icarus clocked twice on each co-simulated edge
----------------------------------------------------
The adc_bridge reports X between its thresholds, and Icarus counts 0 to X and X
to 1 as two rising edges, so the co-simulated MASH stepped twice a cycle. The
co-simulation wrapper holds the last known level while an input is X.

MASH: reset held from power-up never acted
------------------------------------------
ivlng sets the input ports before any Verilog process runs, so a reset low
from time zero raised no event and p stayed X, which ngspice showed as 0 V. The
wrapper copies the input levels once just after time zero.

Loop filter: virtual-ground tie in an invalid model bin
-------------------------------------------------------
The weak tie from each virtual ground to vcm first used nfet_01v8 at W 0.42 µm
and L 20 µm. That bin has a negative Pclm at ss. signoff's start-up file turns
the model check off, so ngspice ran on and returned NaN at every node, and the
loop's operating point failed at ss. The tie devices are W 0.5 µm, which passes
the model check at tt, ss and ff.

Loop bench: operating point at ff
---------------------------------
At ff and -40 °C the operating point of the ring and loop decks failed every
stepping method, and ngspice fell back on a 10 µs transient operating point
with the ring running, which ran past the bench's time limit. A 5 ns transient
fallback alone ended the stall but left the bias unstarted, so no band
oscillated. The band capacitors' open bottom plates and the filter's switched
nodes have no DC path but junction leakage. The bench decks now set a 1 TΩ
shunt on every node (rshunt), which lets gmin stepping converge, and keep the
5 ns fallback so that a failed operating point ends quickly.

Loop bench: behavioural oscillator ran the wrong way below vd = 0
-----------------------------------------------------------------
The settling run's first oscillator wrote its fitted polynomial with pow().
ngspice's pow() takes the absolute value of a negative base, so pow(vd, 1) was
|vd| and the ring sped up for either sign of vd. The loop slipped cycles with vd
falling. The polynomial is now written in Horner form.

Loop bench: whole transistor loop over 30 minutes a corner
----------------------------------------------------------
The whole transistor loop, settling for 1 µs after a 40° start and measured
over 32 cycles, took 34 to 59 minutes of simulation a corner on a loaded
machine, even with KLU and a truncation tolerance of 3. Its slow tail from the
filter's zero also left 68 ppm (tt) and 278 ppm (ss) of drift in the window.
The loop bench now uses the split of the specification: a 3 µs settling run with
a behavioural oscillator and divider fitted at the corner, and ten transistor
cycles started in lock.
