Design failures
===============

Each entry is a failure met while the design was brought up, with its cause
and its fix. An entry marked not fixed stands on the pending list.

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
\|vd\| and the ring sped up for either sign of vd. The loop slipped cycles with vd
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

Loop bench: start held by .ic skipped the preset ladder
-------------------------------------------------------
The settling run started from the band's control voltage held by .ic, with
preset at 00 throughout, so no run went through the preset ladder, its
switches, the release or the pull-in from the bottom. A swapped preset tap
would have passed. The settling run now starts at vd = 0, drives preset 10
through the filter's own decode, releases it on a reference edge and pulls in
from the bottom. It fails when vd at the release is more than 0.08 V from
-0.5 V. A first limit of 0.05 V stopped the bench at ss, where the op amp's
outputs load the ladder's taps and the bottom is -0.445 V. A swapped or dead
tap still lands far outside.

Loop bench: preset released before the ladder had settled
---------------------------------------------------------
The first preset of 19 reference cycles left vd at -0.41 V at the release,
because the ladder charges the integrating capacitors with a time constant of
about 0.15 µs. The preset now lasts 49 cycles, about 1 µs. The sequencer
itself holds it for a whole count window.

Loop bench: lock figures printed from a window still drifting
-------------------------------------------------------------
The bench printed the lock error and frequency error whether or not the window
had settled, and a drift of 1° a microsecond reads as 56 ppm. The window must
now drift by no more than 1° across its 32 cycles, from the lag's fitted line,
with no slipped cycle. Otherwise both figures print as nan and the bench exits
with an error.

Loop bench: 50 ps steps in the settling run
-------------------------------------------
The settling run spent 0.1 s of simulation for each reference cycle, nearly all
in device evaluation at 3.3 Newton iterations a step. Against a 25 ps step the
lag moved by 0.55° at most with 50 ps, 1.1° with 100 ps and 6.3° with 200 ps,
over 0.62 µs at tt. The run now takes 100 ps steps, about 1.4 times faster.

Loop bench: transistor cycles started with the common-mode feedback unsettled
-----------------------------------------------------------------------------
With the filter's common mode at 0.56 of the supply, the ten transistor cycles
started with only the outputs and virtual grounds set by .ic. The operating
point left the common-mode feedback's capacitors at other values, so the
outputs' common mode fell to 0.59 V and took 200 ns to return, and the lag
rose by 4.9° over the ten cycles instead of falling. The settling run now
ends in the transfer phase and prints the last value of every storage node of
the filter, and the transistor cycles start from those values.

Ring: phase noise of -71.6 dBc/Hz
---------------------------------
Every mirror from the compensated bias to the ring passed its noise into the
whole ring current, and the starve-line diodes were small devices at L 0.3 µm,
strong in flicker noise. Each starving device is now split into a static half
on a line filtered at 16 kHz after its last diode, and a control half. The
V-to-I tails hang on a filtered copy of ib_vco, and the NMOS control diode and
control devices run at L 1 µm. The ring_noise bench gives -91.2 dBc/Hz at
1 MHz at tt, against -96 dBc/Hz in the plan.

Ring: starving devices too large
--------------------------------
With PMOS starving devices at L 0.5 µm and W 134 µm, band 3 ran at 1.85 GHz
with 6 % tuning. The large gate couples the switched top node to a stiff line,
and its charge moves the output at each edge. The static starving devices are
back at twice the minimum length and narrow.

Ring: source degeneration on the starving devices
-------------------------------------------------
0.2 V of degeneration on the NMOS starving devices and diodes cut their flicker
noise by 6 to 8 dB. At ff and 125 °C band 7 then ran at 2.67 to 2.84 GHz with
7 % tuning, and at ss and -40 °C band 7 topped out at 870 to 980 MHz. It was
dropped.

Ring: fast and compressed at ff and 125 °C
------------------------------------------
The split ring ran 31 % faster at ff and 125 °C than at ff and -40 °C for 5 %
more bias current. Band 0 started at 763 MHz, and bands 6 and 7 did not
overlap. The band capacitors are now 1.45 times larger, with a 30 fF fixed load
on each ring node and a 3.4 kΩ degeneration resistor.

Ring: V-to-I tails out of saturation at half the supply
-------------------------------------------------------
An NMOS control pair at a common mode of half the supply cannot keep its tails
saturated at ss, -40 °C and 1.71 V, because it needs a gate-source voltage of
0.59 V at 10 µA even at W 200 µm. The filter's output common mode moved to 0.56
of the supply. The tails are then saturated at every sign-off corner and at
-40 and 125 °C on tt and ff, but are still 20 mV short at ss and -40 °C.

Ring: control pair's drain in triode, and its gate load
-------------------------------------------------------
The PMOS control diode left the pair's drain in triode at the top of the range
at slow and cold, so it and the ring's PMOS control devices were doubled in
width. A pair of W 200 µm at L 0.3 µm then loaded each control line with
170 fF. The pair is now W 100 µm at L 0.15 µm, 66 fF a side.

Bias: start-up pull-ups in an invalid model bin
-----------------------------------------------
pfet_01v8 at L 20 µm and W 0.42 µm or W 1 µm has a negative Pclm at ss, so a
plain ngspice run aborts there. The pull-ups now use W 0.5 µm, which passes at
every corner, and the opcheck bench runs every block's operating point with
the model check on.

Ring tuning compressed over the control range
---------------------------------------------
The redesigned V-to-I's tuning slope on band 4 at tt falls from 429 to
192 MHz/V over the control range in its first version and from 300 to
210 MHz/V in the landed one. A word that locks above vd = 0 gets less
bandwidth than one below, so the model's least bandwidth fell under 1 MHz at
tt and ss. The pump's unit current was then raised from 1 µA to 1.25 µA. A
V-to-I that stays linear over the control range is not designed yet.

Loop filter: transfer at slow and cold
--------------------------------------
At ss, -40 °C and 1.71 V the transfer gates passed Cs's charge so slowly at a
common mode of 0.56 of the supply that 70 % of Cs's voltage was left at the end
of the transfer on the drawn filter, and 29 % at tt, -40 °C and 1.71 V (the
settling bench with the preset start, run outside CI on the drawn filter of
7c9bf48; 9.9 % and 7.0 % on its schematic). Both devices of a mid-rail
transmission gate are near threshold there. The loop's fitted model hid it:
its charge fit took Cs as 0.61 pF instead of 1.34 pF and missed the filter's
steps by 17 mV rms, and still gave a margin of 57.9°. Three changes repair it.
The switched network now sits at vin, 0.15 of the supply, on single nmos
switches (about 150 Ω for 8 µm at ss, -40 °C), and the op amp has a pmos input
pair at that level with its outputs still at vcm. The settling bench reads the
share left on Cs (rows transfer_left, transfer_left_slow_cold and
transfer_left_typical_cold), and the model carries that share as a delay of
the charge and refuses a filter fit that misses the steps by more than 2 % of
their rms.

The first pmos-input op amp drove its 40 units into outputs that the drawing
loads with about 0.45 pF to the rails, and left 1.1 % of Cs at ss, -40 °C and
1.7 % of the transfer's step. 60 units leave 0.30 % and 0.44 %.

Loop filter: holdover drift from a railed Cs before hold
--------------------------------------------------------
With ref stopped high, dn rails Cs during the 8 divided cycles before hold.
At ff and 125 °C vd then fell 18.6 mV once Cs was within about 50 mV of the
rails, which moved the output 0.53 % against the 0.5 % limit (0.96 % once the
pump current rose). The open transfer gate leaked the railed Cs into the
virtual ground. The gate is now split in two, with the middle held at vcm
while it is open, and the drift bench gives 0.033 % at ff. The two halves in
series double the transfer's resistance, which slowed the transfer at -40 °C
until the network moved to vin (Loop filter: transfer at slow and cold).

Holdover: Cs and the clocks coupled into the filter's quiet nodes
-----------------------------------------------------------------
The drift bench read the ring only from vd at the stop and at the end of the
10 µs, at the nominal common mode, and gave 0.194, 0.130 and 0.221 % at tt, ss
and ff (CI on 66f04dd). Read as the largest departure over the whole 10 µs from
both outputs, with the ring's control input as the filter's load, it gave
0.892, 0.524 and 0.975 % (commit dabc288, runs outside CI). With the reference
stopped high, dn rails Cs during the eight divided cycles before hold, and the
channel router had laid pp and pn beside vgp and vgn (15 and 20 fF), so vd fell
15 to 30 mV until hold shorted Cs.

Grounded shields on the virtual grounds' tracks and risers gave 0.443, 0.295
and 0.306 %. They loaded vgn with 82 fF more than vgp, which turned the
outputs' 0.12 V common-mode step between the two phases into a 13 mV step of
vd. Mirrored risers, with the switches and the network's capacitors centred on
the op amp, gave 0.334, 0.189 and 0.112 %. The held common mode then crept by
about 40 mV over the 10 µs, because cmc's 250 kΩ keeper drained the sense
capacitors once the clocks stopped; a switch now opens the keeper in hold
(0.316, 0.174 and 0.114 %).

The ring on the recorded outputs at tt then gave −0.83 % where the ring at the
windows' means gave −0.17 %. A step of the outputs' common mode kicks the
ring's tail bias through the tails' gate-drain capacitance, and the kick
relaxes over microseconds through its 500 kΩ filter, so the bench now replays
the recorded outputs into the transistor ring from before the stop to after
hold. The common-mode step between the phases was the drawing's (2 mV on the
schematic at tt): phi1 reached cmc with 17 fF and phi2 one refresh capacitor's
plate with 18 fF. With the common-mode feedback's nodes and references, and
Cs's plates, also between shields, the step is 16 mV at tt and the bench reads
0.189, 0.079 and 0.149 % (CI on 4e872ce). The drift bench took 1.7
CPU-minutes for its three corners before (CI on 66f04dd) and 4.7 now, most of
it the two replays.

The same shields moved ref_spur from −21.80 to −41.03 dBc at tt and
lock_frequency at ff from 103.5 to 34.2 ppm (CI on 66f04dd and on 4e872ce).
transfer_settling rose from 0.723 to 0.881 % at ss, and the drawn filter grew
from 211 988 to 247 565 µm². The spur bench's lag pair moved from 88 and 94°
to 92 and 100°, since the filter alone then held vd at 98.4° at tt and up to
101.6° in the mismatch samples, beyond the pair's reach; and at ff its coupled
runs, reading vd's drift over three cycles, scattered by 0.8° and did not come
within 1° of lock in three runs, so they read five cycles and step to the mean
of every run's lock.

Spur bench: runs on the filter before its shields
-------------------------------------------------
The spur bench's figures and CPU before the filter's quiet nets were drawn
between shields, with the steps that were checked then. The filter's output
common mode then rippled about 60 mV at 50 MHz, and ref_spur,
ref_spur_mismatch and loop_spur were missed.

The runs below were made with `signoff sim signoff/planq.toml spur` on the
extracted filter and the bench of commit 44bb31a, on a machine shared with five
other benches (load average 5 to 6 on 8 cores). The bench as it stood on commit
c93a46b (filter's common mode over the run's last 4.9 cycles, a 25 ps ring
step, the band search's bisection) ran at ss and ff just after, and at tt and
in the samples earlier that day at a load of 2 to 3.5. CPU is cpu_bench_s, the
bench's process and every simulation it ran. Those runs held the filter as it
was drawn before its network moved to 0.15 of the supply. On the filter as
drawn at 66f04dd (CI on that commit) the ring's own spur at 50 MHz read
−21.80, −22.04 and −21.31 dBc at tt, ss and ff, and the ten mismatch samples
−22.41 to −14.68 dBc (worst sample 6).

Runs, as a plain table::

    | Figure | tt | ss | ff | tt sample 1 | tt sample 2 |
    |---|---|---|---|---|---|
    | Ring's own spur at 50 MHz, 100 MHz | −21.11, −53.63 dBc | −20.07, −50.75 dBc | −21.15, −49.44 dBc | | |
    | Estimate at 50 MHz, 100 MHz | −21.63, −48.53 dBc | −21.05, −55.62 dBc | −21.37, −45.83 dBc | −16.40, −43.68 dBc | −20.32, −49.45 dBc |
    | Estimate less the ring's figure at 50 MHz | −0.51 dB | −0.98 dB | −0.23 dB | | |
    | Differential gain at 50 MHz, static from the tuning curve | 224 MHz/V at −8°, 233 | 168 MHz/V at −4°, 192 | 257 MHz/V at −8°, 272 | 325 MHz/V at −12°, 313 | 236 MHz/V at −8°, 242 |
    | Common-mode gain at 50 MHz, static | 123 kHz/mV at +27°, 12.2 | 162 kHz/mV at +13°, 21.4 | 119 kHz/mV at +21°, 19.8 | 218 kHz/mV at +22° | 152 kHz/mV at +23° |
    | Filter's ripple at 50 MHz, differential and common-mode | 3.19, 61.8 mV | 3.02, 52.0 mV | 4.81, 61.6 mV | 1.54, 68.0 mV | 2.31, 60.1 mV |
    | Filter's output common mode | 0.9354 V | 0.8657 V | 0.9656 V | 0.9462 V | 0.8912 V |
    | Lock lag at the source, filter alone and the coupled run's | 93.6°, 91.6° | 92.7°, 90.0° | 94.2°, 92.7° | 94.5° | 93.1° |
    | Coupled runs, and vd's drift as lag | 1, +0.14° | 1, +0.13° | 1, −0.12° | | |
    | Ring within a reference cycle, edge to edge | 781 to 803 MHz | 773 to 801 MHz | 781 to 798 MHz | | |
    | Band search: bands run, decks | 4, 5 in 1 | 4 to 6 in 2 | 2 to 5 in 3 | 4, 5 in 1 | 4, 5 in 1 |
    | CPU, this bench and the one on c93a46b | 97 and 127 s | 98 and 109 s | 139 and 131 s | 51 and 51 s | 54 and 54 s |


Beside the bench on c93a46b, the ring's own figure moved by −0.02, −0.13 and
+0.11 dB at tt, ss and ff, and h2 by −0.30, −1.65 and −0.60 dB. The filter
alone gives the same lock and ripple, but its common mode, now averaged over
whole cycles, reads 2.1, 3.1 and 1.1 mV higher, where the ring's common-mode
gain is 0.6 to 1.5 % lower. The estimate moved by −0.07, −0.12 and −0.04 dB at
tt, ss and ff and by −0.12 and −0.11 dB in the two samples. The old mean took in
nine tenths of a cycle of 50 MHz ripple, about 60 mV at its peak, so it moved
with the run's end.

The bench's CPU follows the machine's load closely, and the runs above stood
at different loads. By deck at tt, the band search took 14 CPU-seconds in two
decks against 25 in four, and the coupled run 37 s against 50 (30 s against
40 in another pair of runs). At ff the search runs one band more than the
bisection, since 800 MHz lies between bands 2 and 3 there. Run back to back at
tt with two samples and a load of about 5, the bench on c93a46b took 109, 70
and 60 s and this bench 90, 51 and 59 s. Ten samples at those costs and the
three corners of the table come to about 14.5 CPU-minutes, against about 16.5
for the bench on c93a46b. The band search's five ring points, the filter's 11.4
cycles at 100 ps and the sine bench's two or three runs of 52 ns at 20 ps stay
in every run.

The steps were checked at tt against the bench's previous steps, in ngspice
runs of the decks of the tt run on c93a46b at both steps and in `signoff sim`
runs of the bench with a 200 ps filter step. The ring's 40 ps in the coupled
run moved the ring's own figure by −0.02 dB from 25 ps (−0.31 dB at 100 MHz),
with vd's drift at +0.14° of lag against −0.08°, and cut the run from 3,806
time points to 2,438. `make spur-fine` (filter 50 ps, ring 10 ps, sine 5 ps) read
−21.09 dBc on commit 083644d. The filter keeps 100 ps: at 200 ps its state
moved the coupled run's figure by −0.09 dB and left vd drifting 0.71° of lag
from lock, and in the second mismatch sample the common-mode creep settled at
+0.90 a cycle in place of about +0.7, which moved the estimate by +0.85 dB.
The sine bench keeps 20 ps, since 30 ps moved its common-mode gain by −1.4 %,
its differential gain by −2.3 % and the estimate by −0.13 dB.

The common-mode ripple sets the spur at every corner, since the estimate's
differential part alone is −42.9, −45.9 and −38.2 dBc at tt, ss and ff. The
ring's common-mode gain at 50 MHz is six to ten times its static gain, and the
filter's outputs carried about 60 mV of common-mode ripple at 50 MHz, so
ref_spur and ref_spur_mismatch were missed on that filter. The real ring moved
the filter's lock lag 1.5 to 2.7° below the lag that the copy of its input
gives, and the coupled run followed it there. At
100 MHz the estimate misses the ring's own figure by 3.6 to 5.1 dB, because the
gains are linear and the common-mode ripple is large.

Model: pump noise in lock
-------------------------
A first model run took the pump's .noise as it stands and gave 8.6 ps from the
pump alone. Slow pump and bias noise enters Cs with opposite signs in the up
and down windows, so it cancels in lock and only the white part folds in. The
model now takes half the white floor.

Logic: lock wait of three windows instead of four
-------------------------------------------------
The release state counted the bottom window's count pulse, which reached it
one cycle late, so a new search began after three windows. Word 20, whose
pull-in takes about 1.6 windows, missed its first lock. Windows are now counted
on the monitor's pulse and judged one cycle later.

Logic: trusted high one cycle after locked fell
-----------------------------------------------
At a loss of lock trusted stayed high for one reference cycle, because it was
registered from the lock detector. It is now gated with locked at the output.

Logic: false loss of reference during the band search
-----------------------------------------------------
A single toggle flip-flop synchronised into div aliased when div ran near the
toggle's 25 MHz, and ref_lost rose falsely during the search. A two-bit Gray
count still aliased at 12.9 MHz. The reference edges are now counted in
three-bit Gray code, which changes at every div edge down to 6.25 MHz.

Logic: search before the ring's bias lines settled
--------------------------------------------------
The ring's static lines settle about 50 µs after the bias starts, while the
search began 0.7 µs after reset. A search on a slow ring picks a band that is
too fast, and the loop released there runs away. The sequencer now waits
4096 reference cycles after reset or enable before its first search.

Logic: band 0 refused at fast, hot and high supply
--------------------------------------------------
At ff, 125 °C and 1.89 V with low passives, band 0 runs 557.1 MHz at
-0.5 V and 685.7 MHz at vd = 0, so at word 12 the search counted it at 293
against 256. The sequencer took every band to span about 0.8 to 1.2 times its
mid-preset frequency and refused a nearest count more than 32 from the target,
so it set cal_fail and kept the output on ref, though band 0 holds 600 MHz
near -0.34 V. The sign-off corners never ran that crossing, since their ff is
at -40 °C, where the ring is slowest. Once the vco bench counted every band at
vd = 0 and ran the search over every word (row band_search_range), it missed
13 words there, 12 to 12.19 (signoff sim on b647d86), and the logic bench's
cold start at word 12 around a plant table from the model bench at that
crossing ended in cal_fail.

The search now counts the picked band for one more window at the bottom
preset, where it already waited one window before the release, and keeps it
when that count is not above the target and when its mid count stepped up by
its distance from the bottom count is not below it. A band rises less above
vd = 0 than below it, so the step lies 2.1 to 7.3 % over the band's top at
+0.5 V at every crossing of tt, ss and ff with 1.71, 1.8 and 1.89 V and -40,
27 and 125 °C (make vco-crossings on e319aa4, schematic ring), and no target
inside a band's range is refused: 0 words missed at each of the 27. A target that no band holds now
sets cal_fail one window later than before: the self-test's word 20 with the
ring at half speed failed 16.71 µs after the write (CI on dc3c1bc) and now
fails 22.03 µs after it (CI on e319aa4).

The eight centre points add about 8 CPU-seconds to each vco bench run: its
seven runs in CI took 308 CPU-seconds on e319aa4 against 4.2 CPU-minutes on
4e872ce, and each of the 27 crossing runs 38 to 48. The nine cold starts around
the hot plant table raised the logic bench and fault_logic from 1.3 to 1.6
CPU-minutes in the same two CI runs.

Logic bench: band override case on a band that misses the target
----------------------------------------------------------------
The band override case forced band 3 at 800 MHz. With the landed ring band 3
tops out at 792 MHz at tt, so the case failed for its own premise. It now
takes a band from the plant table that holds the target and is not the
search's choice.

Mux: reset cut a ring high phase
--------------------------------
The mux bench, with resets 0.05 to 0.7 ns after a ring rising edge, gave a
282 ps pulse at tt on the first reworked mux. A low rst_n now holds the second
ring-side flip-flop's input high, so the enable falls at the ring's next
falling edge, and a copy of rst_n delayed by about 5 ns clears the ring side
for a stopped ring. The shortest pulse is 474 ps at ss.

VCO bench: sweep read high after band and control steps
-------------------------------------------------------
Stepping the band or the control voltage inside one transient read up to
3.5 % high, because the ring's starving lines take tens of nanoseconds to
settle. Each point now runs from its own operating point.

VCO bench: divider word changed inside its sampling time
--------------------------------------------------------
Changing the word from 11 to 22 at a fixed time gave counts of 8 and 32 at ss
and -40 °C, because the change fell inside the divider's sampling time. The
word now changes 2 ns after a divided edge.

Layout: supplies shorted through facing stubs
---------------------------------------------
The first drawn filter failed extraction with vdd and vss on one net. In the
switch band an nmos gate stub rising to the vdd track and a pmos gate stub
falling to the vss track sat 0.36 µm apart and overlapped on metal3. Every
nmos slot now lies on a 1.4 µm grid and every pmos slot halfway between, so
stubs from the two rows of a band never meet.

Layout: device contacts read at the wrong scale
-----------------------------------------------
Magic saves some generated devices without a magscale line, in units of
0.01 µm instead of 0.005 µm. The script read every saved view at 0.005 µm, and
the vias of those devices landed 0.3 µm off their contacts. It now reads the
scale from each file.

Layout: gap delay loaded by its own wiring
------------------------------------------
The 10 fF capacitors of the phase generator's delay stages sat in the
capacitor rows, 400 µm from the stages. Their wiring added 160 fF to each
stage, 70 fF of it coupled between the two delay lines, and the extracted
filter left 24 % of Cs's charge after the transfer at tt (2 % on the schematic).
Each stage now carries an nmos and a pmos gate beside it, about 10 fF in all
with one gate inverted at either level, and the phase generator sits at the
riser margin. The stage's wiring is now 23 fF and the charge left 8.4 %.

Model bench: filter fit ill-conditioned on the drawn filter
-----------------------------------------------------------
With the extracted filter the three-parameter fit of the switched network
gave a charge-sharing ratio Cz/(Cz + Cr) of 1.032 at tt, 125 °C and 1.71 V,
and the bench stopped. The ratio is now taken from the two capacitors'
measured values and only the pole and Cp are fitted. On the extracted filter
the same change moved the model's margin at tt and −40 °C from −9° to 49.7°,
so the earlier low margins in the cold were at least partly the fit's.

Spur bench: ripple read at vd = 0
---------------------------------
The first spur bench started the filter from preset 01, at vd = 0, while the
ring needs +0.14 to +0.20 V for 800 MHz. The ripple there is far smaller and
the bench read -93.5 dBc at tt instead of -60.8 dBc. The filter's outputs now
start at the ring's lock vd at the same corner.

Spur bench: release from preset pulled the virtual grounds low
--------------------------------------------------------------
In preset, Cs, Cr and Ca float about 0.6 V below the common mode. Released into
a transfer, they pulled the virtual grounds to about 0.5 V for a dozen cycles,
one mismatch sample failed the periodicity check, and the lock-phase search
settled on the transient. Preset and hold are now released together 1 ns into
the reference's high phase, as the loop bench already does.

Loop filter: transfer settling short of 0.1 %
---------------------------------------------
On the schematic the transfer now settles to 0.002 to 0.04 % at tt, ss, ff and
at every crossing of -40, 27 and 125 °C with 1.71, 1.8 and 1.89 V on tt, ss and
ff, each with the bias's own currents there (runs of the settling deck outside
CI). The drawn filter gives 0.21 to 0.69 % (signoff run of
signoff/loopfilter.toml outside CI), so the row stays pending. Three effects of
the drawing remain. The phase generator opens the transfer 1.5 ns after the
reference falls (0.65 ns of it the gap). The channel router lays each net's
track beside the nets that first meet it, so s2 couples 7.9 fF into pp against
0.5 fF into pn, and the steering lines up to 20 fF into one side of Cs. The
falling edge of phi2 kicks vd by about -0.3 mV just as the bench reads it,
through 1.4 fF into vcn against 0.1 fF into vcp. Shielded tracks mirrored net
for net are the repair.

Loop filter: slow tail from the virtual grounds' ties
-----------------------------------------------------
With the network at vin, the transfer first settled within 0.15 % and then
crept by a further 0.1 % over 20 ns. The weak ties from the virtual grounds
and the zero's plates to vin were W 0.5 µm, L 20 µm devices, whose channel
charge moves through the channel's own resistance in several nanoseconds.
Without them the creep is gone. The virtual grounds now have no tie at all,
because the op amp's offset across a tie draws a current that the integrator
turns into a ramp of vd while hold stops the loop (2 mV across 1 MΩ ramps vd by
22 mV in 10 µs, about 0.8 % of frequency). The preset switches set both nodes
before the loop starts, and Ca holds the virtual grounds' common mode after.

Loop filter bench: final value read at the run's end
----------------------------------------------------
The first settling bench took the final value at the run's last time point,
where the measure failed. It now reads it 30 ns into a transfer left to run,
after settling and before the common-mode drift that follows once switching
stops.

Loop bench: model and transistors part on the extracted filter
--------------------------------------------------------------
After the divided edge is set 11.7° late, the transistor loop on the extracted
filter corrects the lag by about 0.4° a cycle and the model by about 1.5°, a
step error of 65 % at tt against 11 % on the schematic. The first transfer
moves vd by 23.7 mV (36.4 mV on the schematic) and the lag by 2.2° (13°). Not
repaired yet. The first suspects are the 60 mV of common-mode ripple on the
drawn filter's outputs and the 19.5 % of Cs's charge left after the transfer.

Loop bench: the extracted loop at ss not settled in 5 µs
--------------------------------------------------------
At ss the settling run on the extracted filter pulls in with 15 slips, the last
2.8 µs after the release (12 slips and 2.5 µs on the schematic), and the lag in
the last 32 cycles still drifts by 3.4°, 324 ppm low. The bench's settled gate
holds at 1°, so it gave no lock figure there, and the bench stopped without its
power and step figures. In that run the lag after the last slip rose by 3.9,
3.2, 1.9, 1.1 and 0.5° in successive groups of ten cycles, a time constant of
about 0.35 µs. The settling time is now 6 µs at every corner, and a window that
still drifts prints its worst cycle's error and its frequency error, so the
rows that it misses fail with a figure instead of stopping the bench.

Benches on the extracted filter three times slower
--------------------------------------------------
Magic writes each finger of a drawn transistor as its own device: 611
transistors in the extracted filter against the schematic's 59 lines with m.
A spur filter run took 202 s on the extracted netlist and the loop bench's
settling run 30 to 35 minutes a corner, which with the spur bench's thirteen
runs took CI to 125 minutes. The benches now join the extracted filter's
parallel fingers into one device with m (benches/netlist.py): 611 fingers
become 241 devices, and the same spur run takes 66 to 110 s on this machine.
A switch of four fingers, one reversed, and the same switch joined give the
same waveform to seven digits (tests/test_netlist.py). The spur bench's filter
runs also take a 50 ps step in place of 25 ps: the 50 MHz ripple moved by
0.3 % against 25 ps and 0.9 % against 12 ps.

Spur bench: the figure depends on where the floating nodes start
----------------------------------------------------------------
Two netlists of the same filter, one with its fingers joined, gave a 50 MHz
ripple of 3576 and 3338 uV in the same 14-cycle run at 90° (0.6 dB of spur),
and 3595 and 3358 uV at a relative tolerance of 1e-4, so it is not the
solver's tolerance. Their operating points differ only on nodes that have no
DC path: Cr's storage nodes, which float in preset, came out at 0.58 and
0.90 V (0.09 V in the loop bench's settling run, 0.94 V in operation). The
unjoined netlist has about 2,200 more internal device nodes, each with its own
1 TOhm shunt from `.option rshunt`, so the leakage that places a floating node
differs. The filter's settling bench moved the same way, from -2.42 % on the
unjoined netlist (CI) to +0.28 % on the joined one at tt, with the preset
ladder, which floats while preset is off, at 1.235 and 1.301 V. The op amp's
input common mode is held only by the charge on floating nodes and recovers
over many cycles, so a figure read within a few dozen cycles of the operating
point depends on where those nodes start. Not repaired yet: the virtual grounds
need a DC path or a reset to the common mode each cycle. Until then the spur is
read to about 0.6 dB and the transfer settling to about 2 %.

Loop bench: a drifting ring read as a correction of the wrong sign
------------------------------------------------------------------
With the settling time at 6 µs the extracted loop settled at ss (3.17°,
4.2 ppm), but its ten transistor cycles, started with the divided edge 15°
from 90°, showed the lag growing by 3.4° and the bench stopped on a correction
of the wrong sign. Run again from the same filter state at the settled lag, the
transistor loop drifted from 92.4° to 104.3° in ten cycles: the settling run's
phase integrator is fitted to the ring with ideal control sources at 0.56 of the
supply, while the drawn filter holds its outputs' common mode about 28 mV lower
at ss, so the transistor ring starts about 0.3 % slow. The late run less the run
at the settled lag gives a clean response, 12.0° falling to 3.5° in ten cycles.
The bench now makes both runs and takes the step's response, kick and lag
change from their difference, and power from the run at the settled lag.
Rerunning a deck by hand needs the sign-off command's start-up file
(SPICE_USERINIT_DIR, with ngbehavior=hsa): without it the divider's flip-flops
came out of the operating point in other states and the same deck gave other
edges.

Loop bench: ten transistor cycles out of lock
---------------------------------------------
The settling run's oscillator was fitted to the ring alone with both control
lines at 0.56 of the supply and a 20 ps step, and the ten transistor cycles
started from its settled state. In the CI run on dc3c1bc their lag at tt ran
from 92.7 to 101.1° and the ring from 796.0 to 799.4 MHz, so the lock rows
read the behavioural loop alone. The transistor ring runs 0.5 to 0.8 % slower
closed than the fit says, since the reference switches the filter and the
ring's V-to-I loads it (the filter's common mode falls by about 50 mV in the
first closed cycle at tt). Runs of the loop bench outside CI then tried to
correct vd before the ten cycles:

- Two probes of two closed cycles, each from the settled filter state with the
  ring and divider restarted, and vd moved by the frequency error over Kvco:
  the ten cycles drifted by −0.04° (18 ppm) in one run at tt and by −0.46°
  (147 ppm) in another.
- One probe cycle: +0.51° at ff, −0.37° at tt (121 ppm) and −1.26° at ss,
  where the bench stopped. The first closed cycle runs slower than the ones
  after it.
- The probe's second cycle with four warm-up cycles: +0.83° at tt and +3.7° at
  ss. Every run restarted the ring and divider, and the filter idled for 8 to
  60 ns before the reference, so the probe and the lock cycles saw other
  starts.
- Stages that continue from every node of the last one's end: the reference
  was placed without its own 50 to 80 ps delay to its crossing, so the lock
  cycles began 1.5° early, their first transfer took 3.3 mV off vd, and they
  drifted by +1.33°. With the delay measured, a correction from the probe's
  mean vd and the settling run's offset of a cycle's mean from its first edge
  left the ring 740 ppm slow (+2.3° at tt).

- Stages continued from a probe's end, with the correction from the probe's
  second cycle: the probe's slewing lag left charge on Cr, which took 2 to
  6 mV off vd in the next stage's first transfer, and the lock cycles drifted
  by +4.0° at tt. A run by hand from a probe's end at tt showed that the filter
  holds a shift of its outputs alone (9.4 of 10 mV after a transfer), while the
  same shift with Cz's other plate moved along was gone after one transfer.
- Probes and lock cycles each from the open stage's end, with the correction by
  the secant of two probes: +0.26° (117 ppm) at tt, +1.80° at ss and +1.91° at
  ff, where the lag turned up after five or six flat cycles. The filter idled
  through the open stage with the reference held off, and its common mode moved
  by 5 to 7 mV there.

The bench now takes the filter's storage nodes from the settling run's end and
every other node from the open stage's end, so each stage starts with the filter
as the settled loop left it. At tt the lock cycles then drift by +0.06° and run
14.5 ppm slow, and at ss +0.33° and 93.2 ppm (commit 1ce5f3c, runs outside CI).
At ff they still drift by +1.84°: the lock stage's reference came 1.7° below the
settled lag, and its first transfer took 4.6 mV off vd, while the probes' first
lags moved with the correction (+1.0° with none and −0.8° after 18.7 mV). The
bench stops there, and the lock rows at ff stand on the pending list.

A trial outside CI on the extracted filter (a40a8e4 with the lock stage's first
divided edge taken from the line through the probes' measured ones) showed the
placement is not the cause: at ff each probe's first divided edge came 10.4 and 1.0 ps from its
prediction, and the lock cycles again began at 91.5° and drifted by +2.04°.
Their lag rises by about 0.21° a cycle throughout, a ring 584 ppm slow: the
secant through the probes' second cycles (−6331 ppm at 157.3 mV mean vd,
−1882 ppm at 170.1 mV) asks for 26.7 mV, and the lock cycles at 176.5 mV mean
vd still run slow, while the filter's output common mode falls from 985 to
977 mV across them (the stage decks of that run, rerun with their waveforms
kept). The probes' frequency against vd is not the lock cycles' own, and the
change was not kept; the ring's frequency at lock against both vd and the
common mode is the next attempt.
The same trial measured the cost at ff: 9.2 Newton iterations per accepted
time point in a probe against 5.2 at tt, and 392 rejected points against 96, so
each transistor stage costs 2.5 times its tt figure; vntol 10 µV, abstol
0.1 nA or Gear integration each changed that by under 12 %.

The cause was the time step. Each cycle's ring frequency, now printed for the
probes and the lock cycles, wandered by about 500 ppm from cycle to cycle at ff
(−1055 to −33 ppm in neighbouring lock cycles) against about 75 ppm at tt, and
the lock cycles ran 510 ppm slow on average. A probe deck at ff rerun alone
gave its second cycle −6225 ppm at 40 ps, −5147 at 20 ps, −5934 without the
truncation tolerance of 3 and −7605 with Gear: at 40 ps the ring's frequency at
ff is a figure of the integration, and one cycle of it does not give the next
ten. At 20 ps the probe rejected 90 points in place of 392, at 6.0 Newton
iterations a point, for the same CPU. Whole bench runs at ff (`signoff sim`
outside CI on the extracted filter) drifted +0.83° at 20 ps and +0.57° at
30 ps, with lock errors of 1.12° and 0.92°. At tt, 20 and 30 ps drifted
+0.02° and +0.15° against +0.06° at 40 ps, and cost about 1.4 times as much.
The bench now takes 30 ps at ff and 40 ps at tt and ss.

A stage continued from the open run's end waited for its reference until the
next divided edge came round: 8 ns at tt and 19 ns at ff in each of the three
stages, up to a whole reference cycle of transistor loop for nothing. The
stages now continue from the open run's time point that lies ahead of a regular
divided edge by the lag, the reference's delay, a lead of 3 ns and a margin of
0.5 ns. With a lead of 1 ns the first reference edge at tt came 1.5 ns into
the probe, with a single ring edge before it, and the probe's frequency could
not be read; 3 ns leaves two.

With those two changes the lock cycles at tt ran 123.7 ppm slow, past the
lock_frequency row's 100 ppm, while drifting +0.43°. Their first cycle ran
968 ppm slow and the rest within 410 ppm: every stage's first cycle carries its
start's transient, 720 to 970 ppm slow in each lock stage at tt over nine runs
at 20, 30 and 40 ps, and the probes' correction is read from their second
cycles, so the first lock cycle never matched it. In the nine runs the secant
through the probes' second cycles put the lock stage within 3 ppm of its
target by construction, and the ten lock cycles read −578 to +36 ppm, most of
that from the first. The lock stage now runs one cycle before its ten lock
cycles, and every lock figure comes from those ten. On commit 2e4dc33
(`signoff sim` outside CI) the ten cycles drifted +0.26°, −0.06° and −0.12° at
tt, ss and ff and ran −67.8, +8.6 and +37.3 ppm from the target. The lock
figures still move with where the stages start: at ff the runs above read
lock errors of 1.12° and 0.92° from the open stage's end and 4.53° and 4.42°
from ahead of a divided edge.

Logic flow: the MASH misses a 6 ns div period at the slow corner
----------------------------------------------------------------
`make flow` takes planq_logic through the stock OpenROAD flow on sky130hd
(flow/config.mk, flow/planq_logic.sdc), with the slow (100 °C, 1.60 V) and fast
(−40 °C, 1.95 V) Liberty files and a 5 % derate.

- Attempt 1, the flow's synthesis with the platform's full-adder map: worst
  setup slack −14.36 ns (total −230.6 ns) at the slow corner, from the crossed
  word through ripple chains of full adders in the MASH to p's register.
- Attempt 2, with the adder map left out and SYNTH_ARGS = -noabc, so that the
  flow's Kogge-Stone carry stays: worst setup slack −4.52 ns (total −61.4 ns)
  at the slow corner, from the MASH's first accumulator to p's register; worst
  hold slack +0.10 ns at the fast corner; 0 violations in the detailed
  router's DRC report and 0 antenna violations in its antenna check. 11 minutes
  on 8 cores (24 CPU-minutes).

Both accumulators and the combination of their carries sat in one div period.

- Attempt 3, with the MASH in four stages of one 16-bit add each: −1.51 ns at
  the slow corner, inside the first accumulator. The flow's synthesis maps
  each add to a ripple of maj3 cells, about 0.7 ns each at the slow corner.
- Attempt 4, with each add split into bytes, the high byte one div edge after
  the low: −0.51 ns, through seven maj3 cells.
- Attempt 5, with four 4-bit digits, each one edge after the digit below with
  its carry registered: +1.33 ns of setup slack at the slow corner and
  +0.10 ns of hold slack at the fast corner, 0 DRC and 0 antenna violations,
  8 minutes on 8 cores. Timed one corner at a time on the final database
  (flow bench): slow setup +1.35 and hold +0.41 ns, fast setup +3.76 and hold
  +0.09 ns.

p now follows the unpipelined sequence 9 div edges late and holds word_int
meanwhile. The MASH's reference model carries the same delay. The first CI run
with it stopped the model bench's spur sweep at ss: at word 16.75 the nine
fill edges at word_int put a 6.75-cycle phase step at the head of the record,
the model's loop slipped cycles and the record was judged diverged, so the row
read 0 dBc. The loop is released with the modulator long running, so the
record now leaves the fill out, and the spur figures are those of the
unpipelined sequence to the digit (−36.33, −35.51 and −30.88 dBc at tt, ss and
ff).

Band search: two bands one count apart
--------------------------------------
With the pipelined MASH the logic bench's cold start at word 19.75 picked band
6 where band 5 is nearest. At 987.5 MHz the two bands lie 23.3 and 24.3 counts
from the target in a 256-cycle window, and the count of a window rounds either
way by one, depending on where the MASH's sequence stands when the window
opens. The 9-edge delay moved the window onto a tie, which the search broke
towards the band counted first. The search now counts the two nearest bands
again, one more window each, whenever they lie within one count of each other,
and keeps the smaller sum. The case then picks band 5 and locks 134.2 µs after
reset (118.7 µs before, within the bench's 142 µs). No other case of the bench
meets the recount.

Model against transistors: the bilinear map of the filter
---------------------------------------------------------
The CI run on the commit that joined the filter's fingers gave a step error of
19.14 % at ff against the specification's 20 %, and the next CI run of the same
loop missed the row. The model mapped the prototype Z(s) to z by the bilinear
transform. That map puts a zero at half the reference and spreads each
transfer's charge over two cycles, so the model's first cycle after a 12.2° step
corrected 0.8° where the transistors corrected 2.1°. The switched network obeys
its own difference equation, Δvd[n] = r·Δvd[n−1] + (Q[n] − a·Q[n−1])/Cp, which
the model bench already fits. Its pole r = a·(1 − Cs/Cp) lies at −0.20 to −0.36
on the negative axis, because Cs is larger than Cp, where the bilinear map put
the prototype's pole at +0.18.

The model now runs that difference equation in time and in frequency, with the
ring on the old vd from the lock lag to the transfer (a quarter of a period) and
on the new one after it. Measured again at each corner from the CI run's
netlists and set against that run's transistor responses (a scratch script
outside CI), the step error fell from 13.47 / 7.99 / 19.15 % to 5.89 / 2.42 /
9.05 % at tt / ss / ff, and CI on commit dc3c1bc gave 5.91 / 2.42 / 9.08 %.
In that run the least phase margin is 69.5 / 63.6 / 72.3° (55.7–57.9° before),
because the network's pole on the negative axis adds lead below the
crossover, and the margin at cold with high R 63.3° (44.6° before). The
fractional spur at ff rose from −32.7 to −30.9 dBc and the quantization jitter
from 69.7 to 102 ps, because the zero at half the reference no longer filters
the MASH's noise there. Integer jitter at ss fell from 12.78 to 11.80 ps.

Ring deck: windows and steps sized for too narrow a spread
----------------------------------------------------------
Once the model bench measured every band over the control range, the settled
ring deck stopped it at ff: band 0 ran at 614.8 MHz at vd = 0, over the
600 MHz ceiling from which the deck sizes its time step, and at ff, 125 °C and
1.71 V it ran at 659.6 MHz. The ceiling stayed at twice the band's floor from
vd = −0.5 V up to 0, while the ring speeds up by about a quarter over that span.
At ss the floor, which stepped to 1.35 times above vd = 0, lay over the ring
at vd = +0.25 V, and at ss and −40 °C nearly every point ran under its floor,
so those points ran again with three times their window (80 of 159 ring
CPU-seconds at ss, 120 of 202 at ss and −40 °C, in `signoff sim` runs of the
model and model_gain benches).

The ceiling now rises to 2.5 times the floor at vd = 0, and the floor rises in a
straight line to 1.35 times at +0.5 V. A point over its ceiling runs once more
with a step for 1.25 times its frequency, where it stopped the bench before.
The model benches first run band 7 at vd = 0, which runs fastest against its
floor, and size every other point's window to the speed that it shows
(0.64 of the floors at ss and −40 °C, 1.2 times at ff and 125 °C).

Spur bench: blind to the filter's common mode
---------------------------------------------
The spur bench computed the ring's FM from vd alone into 66 fF loads and printed
−42.25 dBc at tt (CI on dc3c1bc). In the loop bench's ten transistor cycles at
tt on commit e6ce1a0 the ring's edges carried about −22.5 dBc at 50 MHz. The
filter's output common mode ripples about 160 mV peak to peak, and the ring
turns common mode into frequency about ten times more at 50 MHz than at DC, so
vd alone missed most of the spur. The bench now drives the transistor V-to-I
and ring from the extracted pump and filter and reads the spur from the ring's
own phase, −21.09 dBc at tt on commit 083644d. The ripple is not repaired yet.

Model bench: one band's curve and the integer words alone
---------------------------------------------------------
The model bench scaled the curve of one measured band onto all the others and
swept the integer words alone, so bandwidth_min at ss read 0.80 MHz (0.802 in
CI on dc3c1bc). The tuning slope falls by about 1.6 times over the control
range, and the words that lock high in a band lose the most. With every band's
own curve and every word from 12 to 20 in 1/64 steps, `signoff sim` of the
model bench outside CI gives 0.731 MHz at ss, at word 20 in band 6. The row
stands on the pending list until a loop-gain calibration is built.

Ring noise: every resistor dropped
----------------------------------
The ring-noise measurement kept only the vectors named onoise.DEVICE, while
ngspice names a resistor's noise onoise_r.DEVICE.rbody and
onoise_r.DEVICE.rhead, so no resistor counted. The unit test passed on a raw
file with an invented name. The measurement now keeps every vector, fails
unless its groups add up to onoise_spectrum within 0.5 dB, and its unit test
reads tests/cases/noise_devices.raw, which ngspice wrote from the deck beside
it. With the resistors the model gives 12.33 ps of integer jitter at ss
against 11.76 ps before (model bench on commit 6de369d, outside CI).

Benches: time limits in seconds
-------------------------------
The benches carried their own time limits in seconds. A clean clone of commit
e6ce1a0 run by CI's script beside other simulations, at a load of 15 to 21 on
8 cores, ended SIGNOFF FAIL after 103 minutes on those limits alone. The vco
bench's sweep tripped its limit at all six temperatures and the spur bench at
ff, and the model and settling benches at tt ran past the sign-off command's
30 minutes. Idle, CI on dc3c1bc had taken 81 minutes and about 312 CPU-minutes
on 8 cores. Limits now count cycles, steps or runs, and each bench's CPU was
cut. The README's CPU table records each bench's share.

The 8-core budget was then missed. CI on clean clones took 103.5 CPU-minutes
and 26.9 minutes on 8 cores (commit 4de4440, the loop bench stopping at ff
after its lock stage), 116.7 and 31.6 (813635e, the two-core run beside it for
16 minutes) and 115.1 and 30.5 (2e4dc33, alone). Pinned to two cores, 7077e62
took 97.5 CPU-minutes and 50.1 minutes, and 2e4dc33 96.7 and 50.6. The same
work takes 19 % more CPU time on 8 busy cores than on two, the loop bench 39 %
more, and the loop bench's ff corner, 15.6 to 22.3 CPU-minutes in one process,
sets the 8-core wall time. Holding its lock at ff (30 ps steps and a cycle of
start-up before the lock cycles) cost more than starting its stages ahead of a
divided edge saved. A trial outside CI ran the bench of 2e4dc33 at ff with
40 ps (`signoff sim`, alone): its lock stage took 718 CPU-seconds against 559
to 663 at 30 ps, the bench 1192 in all, and the ten cycles ran 156 ppm fast,
past the lock_frequency row, so 40 ps at ff saves nothing. CI on 66f04dd, with the
redrawn filter and the loop bench of the entry on its lock cycles below, took
82.7 CPU-minutes and 27.5 minutes on 8 cores alone, within both limits, the
loop bench 43.8 of them. Pinned to two cores, 3b9e530 (the same benches)
took 82.9 CPU-minutes and 42.7 minutes.

VCO bench: band ends read before the ring settled
-------------------------------------------------
The vco bench read each band end 2.5 ns after the ring started from its
operating point, while the ring still ran fast. Band 7 at −0.5 V read 1.5 %
high, and the overlap of bands 6 and 7 at tt and 125 °C read 18.95 % (CI on
dc3c1bc) against 22.48 % settled (`signoff sim` outside CI). Every ring
frequency is now read after 8 ns over at least 10 periods, and vco_check
reads the overlap's two ends at 125 °C against a long run.

VCO bench: divider checked below the filter's top
-------------------------------------------------
divider_top_band ran band 7 at vd = +0.5 V, the end of the sweep, while the
loop filter drives vd further and the ring runs about 3.7 % faster at +0.8 V.
The row now runs band 7 at the highest control voltage that the filter holds,
read from a run of the filter pumped to its top. In `signoff sim` runs outside
CI on commit 9698de3 the filter held vd at 1.59 to 1.81 V, band 7 ran there 3.0
to 5.6 % above its end at +0.5 V, and the divider counted 11 and then 22 in
every run that reached it. The run at ff, 125 °C and 1.89 V stopped earlier, in
the sweep.

Benches: modules importing each other in a circle
-------------------------------------------------
benches/blocks.py, loop.py and ring_noise.py imported each other in a circle,
so none of them could be loaded or tested without the other two. The runner,
the constants and the ring deck now live in benches/bench.py, which the
benches import, and the model bench and the phase-noise measurement have
modules of their own. tests/test_bench.py checks that no bench script imports
another.

Loop bench: lock cycles started off the settled lag
---------------------------------------------------
With the redrawn filter the lock cycles at ff read 128.5 ppm fast (CI on
dd334e7). Every stage's first divided edge landed 0.6 to 1° after the settled
lag it was placed for, at every corner. Ten more cycles of warm-up read 207 ppm
at ff, with the lag still falling. Placing each stage after the first by the
misses before it, with a secant through two probes' second-cycle frequencies,
read 162 ppm at ff and 77 ppm at tt; with three probes, 127 ppm at ff; with
twenty lock cycles, 102 ppm at ff; with five cycles a probe, 378 ppm at ff,
where the lag drifted 1.2° and the bench stopped. The secant was wrong for a
closed probe: the loop moves vd by up to 10 mV within one (ff), so a probe's
last-cycle frequency did not belong to its correction, and at ff the lock stage
started 0.2 % slow. A line through each later cycle's frequency against that
cycle's own mean vd, over every probe, put the lock stage within 150 ppm of
800 MHz at its start, and read -135, -17 and +125 ppm (tt, ss, ff); ten cycles
of warm-up read 54, 30 and 147 ppm. After a start the filter's cycle-mean
common mode falls 3.5 to 5 mV over six cycles and the ring at ff then runs about
100 ppm faster at the same vd, so the last probe now runs ten cycles and its
cycles from the sixth on set the lock stage's last correction, with six cycles
of warm-up: -35.5, +18.9 and 103.5 ppm. At ff the lag still falls 0.4° across
the ten lock cycles, from a start about 1° above the lag that the transistor
loop moves to there; the settling run at the stages' own step (40 ps, 30 at
ff) instead of 100 ps moved its lag at ss by 0.8° away from the transistor
loop's (87 ppm at ss, 129 at ff) and was dropped. lock_frequency at ff stays
open in signoff/pending with 103.5 ppm. The bench took 634, 657 and 1220
CPU-seconds at tt, ss and ff, three corners side by side, against 690, 760 and
1236 on 2e4dc33 beside other runs.

Model bench: CPU of the ring and charge runs
--------------------------------------------
The table sets the runs of the bench as it was (commit c93a46b) beside the
runs of this one, both on the filter as it was drawn then. Each was a
``signoff sim`` run outside CI, one at a time on the
extracted filter, with both kinds of run taken in turn on a machine that ran
five other sessions' simulations beside them, at a load average of 2 to 6.

Runs, as a plain table::

    | Run | Least crossover: MHz, word, band, vd | Greatest crossover | Least margin | −3 dB, least to greatest | Integer jitter, fractional spur | CPU-s, bench (Python) |
    |---|---|---|---|---|---|---|
    | model, tt, before | 1.008, 19.7969, 5, +0.358 V | 1.572, 14.2969, 4, −0.195 V | 67.61° at 19.7969 | 1.358 to 2.077 MHz | 11.20 ps, −36.32 dBc | 271 (7) |
    | model, tt, after | 1.011, 19.7656, 5, +0.357 V | 1.575, 14.2656, 4, −0.197 V | 67.66° at 19.7656 | 1.362 to 2.081 MHz | 11.20 ps, −36.36 dBc | 162 (7) |
    | model, ss, before | 0.7311, 20, 6, +0.386 V | 1.305, 14.0156, 5, −0.243 V | 61.88° at 20 | 1.02 to 1.755 MHz | 12.24 ps, −34.88 dBc | 204 (8) |
    | model, ss, after | 0.7303, 20, 6, +0.392 V | 1.305, 14, 5, −0.242 V | 61.86° at 20 | 1.019 to 1.755 MHz | 12.16 ps, −34.89 dBc | 137 (7) |
    | model, ff, before | 1.46, 18.4844, 3, +0.237 V | 1.967, 18.5, 4, −0.192 V | 71.79° at 18.4844 | 1.92 to 2.592 MHz | 10.85 ps, −30.99 dBc | 246 (8) |
    | model, ff, after | 1.461, 18.4531, 3, +0.236 V | 1.967, 18.4688, 4, −0.191 V | 71.80° at 18.4531 | 1.922 to 2.592 MHz | 10.62 ps, −31.01 dBc | 169 (7) |
    | model_gain, ff, 125 °C, 1.71 V, before | 1.453, 19.5, 3, +0.232 V | 2.252, 12, 0, −0.255 V | 71.33° at 19.5 | 1.928 to 3.036 MHz |  | 105 (1) |
    | model_gain, ff, 125 °C, 1.71 V, after | 1.465, 19.4844, 3, +0.234 V | 2.258, 12, 0, −0.252 V | 71.38° at 19.4844 | 1.942 to 3.046 MHz |  | 76 (1) |
    | model_gain, ss, −40 °C, before | 1.219, 20, 7, +0.321 V | 2.48, 16.5, 7, −0.252 V | 62.50° at 16.5 | 1.79 to 4.146 MHz |  | 94 (1) |
    | model_gain, ss, −40 °C, after | 1.277, 20, 7, +0.322 V | 2.614, 16.4844, 7, −0.255 V | 61.31° at 16.4844 | 1.893 to 4.456 MHz |  | 56 (1) |
    | model_gain, ff, 125 °C, 1.71 V, fault_model_row's patch, before | 3.92, 18.9375, 3, +0.090 V | 4.902, 12, 0, −0.074 V | 67.58° at 12 | 6.056 to 8.673 MHz |  | 112 (1) |
    | model_gain, ff, 125 °C, 1.71 V, fault_model_row's patch, after | 3.942, 18.9062, 3, +0.090 V | 4.92, 12, 0, −0.072 V | 67.51° at 12 | 6.107 to 8.737 MHz |  | 79 (1) |

The load moves the CPU seconds of the same deck by up to 1.5 times between
runs, so the seconds of two runs compare only roughly. In the runs of this
bench the ring decks took ngspice about 1.8 CPU-s a point against 4.5 before,
the 200 ps charge run of the gain bench 21 to 23 CPU-s against 34 to 37 at
100 ps, and the ring noise runs 15 CPU-s against 33. The model bench's 50 ps
charge run (about 60 CPU-s) and the filter noise run stay as they were. Every
deck that holds the extracted filter spends about 4 s of its CPU expanding the
filter's 2,500-line subcircuit before it simulates. The six runs came to 679
CPU-s in all against 1,032 before, over the aim of 540. The fractional jitter at
tt reads 74.9 ps against 73.4 before, with a Kvco 0.6 % lower at word 16, and
the integer jitter at ff 10.62 ps against 10.85.
