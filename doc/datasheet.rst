Planq datasheet
===============

Planq is a fractional-N clock generator for a SKY130 1.8 V system on chip. It
multiplies a 50 MHz crystal reference to 600 to 1000 MHz. The loop is a sampled
system. A 90° phase-shift-lock detector steers a charge pump onto a sampling
capacitor while the reference is high, and the charge is moved into an active
switched-capacitor filter while it is low. The filter drives a three-stage
current-starved ring, and a multi-modulus divider driven by a second-order MASH
closes the loop.

Every figure in this document names the run that made it and says whether it
comes from the model, the schematic or an extracted layout. The loop filter is
drawn, and the figures marked extracted come from benches that simulate its
extracted netlist (capacitance only) beside the other blocks' schematics.
Figures marked schematic come from the earlier runs on schematics with junction
areas and estimated wire loads. The README's table gives each row of the
specification at tt, ss and ff, and how each figure moved from the schematic
to the extracted filter.

Operation
---------

After reset the output carries the reference. The logic presets the filter,
searches the ring's bands with the loop open, releases the loop from the bottom
of the control range (vd = -0.5 V) and waits for lock before it selects the
ring. The detector pulls in only from below, because a divided edge that lands
while ref is low is cleared and the next window is all up. A loop released
above its target would run to the top of its band, so the release from the
bottom is not optional.

In lock the divided edge lands a quarter reference period (5 ns) after the
reference's rising edge. The up window lasts T/4 + Δt and the down window
T/4 - Δt, so the charge per cycle is linear in Δt over ±90° and the pump has no
dead zone. Pump mismatch moves only the lock phase.

Loop equations
--------------

The pump steers Icp into the sampling capacitor Cs while ref is high, up into
the positive side and down into the negative side, and dumps it otherwise, so
its sources never switch off. While ref is low Cs gives its charge to the op
amp's virtual ground. The feedback network on each side is Cp in parallel with
Cz in series with a switched resistor. The resistor is a capacitor Cr that
samples the node x between Cz and the resistor while ref is high and is
emptied into the virtual ground while ref is low, so it moves Cr·fref·vx each
second. The filter then realises

    Z(s) = (1 + s/ωz) / (s·Ct·(1 + s/ωp)),  ωz = Cr·fref/Cz,  ωp ≈ Cr·fref/Cp

with Cr equal to Cs. The switched network sits at vin, 0.15 of the supply,
where a single nmos switch is strongly on at every corner from -40 to 125 °C,
and the op amp has a pmos input pair for that level. The outputs sit at vcm,
0.56 of the supply, for the ring's V-to-I. A small capacitor Ca carries vin to
the virtual ground each cycle. Because the virtual ground has no differential
voltage, Ca moves only common-mode charge and holds the op amp's input common
mode without touching the loop. No resistor ties the virtual ground, because
the op amp's offset across a tie would draw a current that the integrator
turns into a ramp of vd while hold stops the loop. The common-mode feedback
senses the outputs on capacitors into cmc and refreshes them from vcm and its
replica bias vbp each cycle. A long keeper ties cmc to vbp for the operating
point, and hold opens it, so that the sense capacitors keep the outputs'
common mode while the clocks are stopped. The virtual grounds, Cs's plates and
the common-mode feedback's nodes are drawn between grounded shields, away from
the clocks and the pump's lines.

Z(s) is the prototype that sizes the capacitors. Each transfer of the network
itself obeys

    Δvd[n] = r·Δvd[n-1] + (Q[n] - a·Q[n-1])/Cp,  a = Cz/(Cz + Cr),  r = a·(1 - Cr/Cp)

and the loop model uses this equation, with a, r and Cp fitted to the drawn
filter at each corner. Cp equals Cr, so the drawn values put the pole r at
zero: each transfer's step is complete within its own cycle, with no overshoot
carried into the next. The fit at tt gives Cp 1.196 pF against Cr 1.2 pF, so
r = -0.003 (tests/cases/plant_tt.json, written by the model bench's plant run
at tt on commit b46eef1). The ring runs on the old vd for the quarter
period from the lock lag to the transfer and on the new one after it, so the
open loop is

    L(z) = Kd·T·Z(z)·(2π·Kvco·T/N)·(3/4·z^-1 + 1/4·z^-2)/(1 - z^-1)

with Kd = Icp/π and Z(z) the equation above per unit of average current. The
bilinear map of Z(s) spreads each transfer over two cycles, and the
transistor loop's step response showed that it does not (Design failures, "Model against
transistors: the bilinear map of the filter").

.. list-table:: Loop values at tt, 800 MHz, N = 16
   :header-rows: 1

   * - Quantity
     - Value
   * - Icp, steered, sum of source and sink (code 4 of icp[2:0])
     - 18.7 µA from the charge against phase (model bench's plant run at tt, extracted filter, commit b46eef1)
   * - Cs, Cr, Cp, Cz per side, drawn values
     - 1.2 pF, 1.2 pF, 1.2 pF, 27 pF
   * - Cs, Cp, Cz per side, fitted to the filter's response with Cz/(Cz + Cr) from the capacitors (model bench's plant run at tt, extracted filter, commit b46eef1)
     - 1.183 pF, 1.196 pF, 26.99 pF
   * - Ca per side
     - 0.2 pF
   * - Prototype zero, the network's pole in z (drawn values; r from the plant run's fit)
     - 0.35 MHz, r = -0.003
   * - Kvco at the lock point, band 4 (model bench, ring schematic)
     - 231 MHz/V at 800 MHz, 300 MHz/V at vd = -0.5 V
   * - Crossover, phase margin over every word at tt (model bench, extracted filter, CI on commit 4e872ce)
     - 1.008 to 1.568 MHz, 66.2° or more

Performance
-----------

The table gives every row of the specification and the project's own rows at
tt, ss and ff, with the worst of each and the bench that made it. It is written
by doc/make_rows.py from the sign-off run named in its first line. Model
figures come from the loop model with its parameters measured by ngspice at
the same corner on the schematics and the extracted loop filter. Random jitter
and phase noise are estimates from simulated sensitivities and device noise.
A row marked pending stands in signoff/pending with its reason.

.. include:: rows.rst

.. figure:: plots/tuning.png

   Ring tuning of every band at tt, ss and ff (ring_tuning bench, schematic).

.. figure:: plots/lock_tt.png

   Lock at tt: the loop bench's lock stage, six reference cycles of warm-up
   and ten at lock of the whole transistor loop (schematic blocks, extracted
   filter), then four with the reference 15° earlier (CI on commit 4e872ce).

.. figure:: plots/phase_noise_out_tt.png

   Output phase noise by source at tt (model bench, estimate). Each curve is
   one source's part of the total.

.. figure:: plots/layout_loopfilter.png

   The drawn loop filter (layout/loopfilter.tcl).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V for the analog blocks and the logic
   * - ref
     - in
     - 50 MHz CMOS reference from the crystal oscillator
   * - rst_n
     - in
     - Asynchronous reset
   * - reg_addr[2:0], reg_wdata[15:0], reg_we
     - in
     - Register write, ref domain
   * - reg_rdata[15:0]
     - out
     - Register read
   * - clkout
     - out
     - 600 to 1000 MHz, or ref until lock
   * - locked, trusted, ref_lost, cal_fail
     - out
     - Monitor status

The analog core, planq_core, has these pins. Bus pins are written with the bit
number appended, msb first, so band[2:0] is band2 band1 band0.

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - en
     - Bias enable, high to run
   * - ref, rst_n
     - Reference and reset, as above
   * - sel
     - Output select, 1 for the ring; the mux switches on falling edges
   * - hold
     - Stops the transfer, dumps the pump, shorts Cs to vin and opens the
       common-mode feedback's keeper
   * - preset1, preset0
     - 01 holds vd at 0, 10 holds vd at -0.5 V, 00 runs the loop
   * - icp2, icp1, icp0
     - Pump current (4 + code) units of 1.25 µA on each of source and sink
   * - band2, band1, band0
     - Ring band, 7 is the fastest
   * - p4 to p0
     - Divider modulus, 11 to 22
   * - div
     - Divided clock to the logic
   * - clkout
     - Output into the 200 fF clock root

Blocks
------

Each block is one file in cells/. The power column is from each block's own
bench at tt, on the schematic. The whole analog core draws 6.86 mW in lock at
800 MHz in the loop bench's ten transistor cycles at tt with the extracted loop
filter (CI on commit 4e872ce). The loop filter is drawn in 482.5 × 513.0 µm
(247 565 µm², layout/loopfilter.tcl).

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Power at tt
   * - bias
     - Beta multiplier on res_high_po for the op amp (ib_amp, 10 µA), and a
       temperature-compensated sum of PTAT and CTAT currents for the ring
       (ib_vco, 20 µA) and the pump (ib_pump, 5 µA). Both compensated outputs
       follow 1/R, so the ring's degenerated V-to-I keeps its gain and the loop
       gain follows 1/(R·Cs). Starts within 0.6 µs at every corner.
     - 0.085 mW (bias_tb.sp)
   * - detector
     - A latch set by the rising divided edge and held clear while ref is low,
       then up = ref·q̄ and dn = ref·q. The divider's duty cycle does not
       matter.
     - 0.033 mW (detector_tb.sp)
   * - loopfilter
     - Steered pump with a 3-bit trim, non-overlapping phases made from ref,
       recycling folded-cascode op amp with a pmos input pair and
       switched-capacitor common-mode feedback, the switched-capacitor network
       on nmos switches at vin, the ladder for vcm and vin, and the preset
       ladder.
     - not measured alone yet
   * - vco
     - Degenerated NMOS V-to-I on a filtered tail bias, three current-starved
       stages whose starving devices are split between lines filtered at
       16 kHz and the control lines, a 3-bit MIM band switched on the bottom
       plate, full-swing output stage. The ring's phase noise is -91.2 dBc/Hz
       at 1 MHz from 800 MHz (ring_noise bench at tt run outside CI, with
       every device's noise, estimate).
     - 2.76 mW at 800 MHz (an operating point of the ring at tt, schematic, run outside the benches)
   * - divider
     - Four 2/3 cells with range extension, the first in TSPC, and a word
       register loaded once a cycle.
     - 0.28 mW at 800 MHz (divider_tb.sp)
   * - mux
     - Glitch-free multiplexer of falling-edge flip-flops, two per clock. A
       low rst_n drops the ring side's enable at the ring's next falling edge,
       and a copy of rst_n delayed by about 5 ns clears it for a stopped ring.
     - 0.077 mW at 800 MHz (mux_tb.sp)
   * - outbuf
     - Inverter chain into the 200 fF clock root.
     - 0.76 mW at 800 MHz (mux_tb.sp)

Power and area
~~~~~~~~~~~~~~

The area figures come from the area bench in the CI run on commit e319aa4. It
takes the loop filter from its drawn layout, the logic from the die that the
stock flow's floorplan gives it, and the other blocks from their
schematics' devices. For those, the device area (gate and diffusions of each
transistor, each resistor's body) is scaled by 43.2 and the MIM area by 1.89,
the ratios of the drawn loop filter's areas to its schematic's. The loop
filter's rows leave wide channels around small devices, so the estimates of
the vco and the bias, whose devices are large, are likely several times too
high. The power of the loop filter is the loop bench's whole-core power less
the other blocks' bench figures, not a measurement of its own.

.. list-table:: Power at tt and area
   :header-rows: 1

   * - Block
     - Power at tt
     - Area
     - Source of the area
   * - bias
     - 0.085 mW
     - 0.163 mm²
     - estimate from devices
   * - detector
     - 0.033 mW
     - 0.003 mm²
     - estimate from devices
   * - loopfilter
     - about 2.87 mW, by difference
     - 0.248 mm²
     - drawn layout, 482.5 × 513.0 µm
   * - vco
     - 2.76 mW
     - 0.413 mm²
     - estimate from devices
   * - divider
     - 0.28 mW
     - 0.008 mm²
     - estimate from devices
   * - mux
     - 0.077 mW
     - 0.005 mm²
     - estimate from devices
   * - outbuf
     - 0.76 mW
     - 0.001 mm²
     - estimate from devices
   * - logic
     - not simulated
     - 0.078 mm²
     - flow floorplan, 279 µm square die at 35 % utilisation
   * - Analog core in lock at 800 MHz
     - 6.86 mW (loop bench, extracted filter)
     - 0.918 mm² in all
     - area bench

Logic
-----

The logic is synthesisable SystemVerilog in rtl/, with planq_logic as its top.
It runs in two clock domains, ref and div. Resets assert asynchronously and
release synchronously in each domain, and the word and the monitor's count
cross between the domains by handshake. The reference pin is named ref_clk in
the RTL, because ref is a SystemVerilog keyword.

.. list-table::
   :header-rows: 1

   * - Module
     - Domain
     - Function
   * - mash2
     - div
     - Second-order MASH 1-1 with a 16-bit fraction and a seeded dither of a
       quarter of full scale in the second accumulator. p spans 11 to 21.
       Each accumulator runs in four 4-bit digits, each one div edge after
       the digit below, so p follows the modulator's sequence 9 div edges
       late and holds the integer word until then.
   * - monitor
     - div, read in ref
     - Counts div edges over 256 ref cycles. The count crosses to ref by
       handshake.
   * - sequencer
     - ref
     - Waits 4096 reference cycles after reset or enable for the ring's
       filtered bias lines, presets vd to 0, searches the bands, presets vd to
       -0.5 V for one window, releases, waits for lock and selects the ring.
   * - lock_detect
     - ref
     - Locked after two windows within ±2 counts, lost after one window
       outside ±8 counts.
   * - ref_monitor
     - div
     - Counts reference edges in three-bit Gray code, synchronised into div.
       Five div samples with no change set ref_lost, which asserts hold and
       clears locked and trusted.
   * - regs
     - ref
     - The register block below.

The search counts bands 4, then 2 or 6, then an odd band, and picks the band
whose count is nearest the target of 256. When the two nearest bands lie
within one count of each other, each is counted again for one more window and
the smaller sum is kept, because a window's count rounds either way by one.
The picked band is then counted for one window at the bottom preset, from
which the loop is released. It holds the target when that count is not above
256, since the loop rises from the bottom, and when its mid count stepped up by
its distance from the bottom count is not below 256. Every band rises less
above the mid preset than below it, so the step lies 2.1 to 7.3 % over the
band's top at +0.5 V (vco bench at every crossing of tt, ss and ff with 1.71,
1.8 and 1.89 V and -40, 27 and 125 °C, make vco-crossings outside CI on
commit e319aa4, schematic ring). A band
that fails either test sets cal_fail with the output on ref. A target that lies
between a band's top and that step is released, and if it never locks, a wait
of more than four windows after the release starts a new search and a second
miss sets cal_fail. Fractional words count their mean modulus, because the
MASH runs during the search.

At those 27 crossings every word from 12 to 20, in 1/64 steps, lies inside
some band's range from -0.5 to +0.5 V, and the search keeps a band that holds
it (row band_search_range, 0 words missed at each). At ff, 125 °C and 1.89 V,
where the ring runs fastest, band 0 counts 293 at the mid preset at word 12
and 238 at -0.5 V, and holds 600 MHz near -0.34 V (vco bench in those runs,
and a ring_tuning run there outside CI on commit 1c07355, schematic ring).

Registers
~~~~~~~~~

Registers are written in the ref domain. Reads are combinational. Writes in the
first two reference cycles after rst_n rises are dropped by the reset
synchroniser.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields (reset value)
   * - 0
     - CTRL
     - [0] enable (1), drives en. [1] fractional mode (0). [2] start, write 1
       to restart, reads 0. [3] band override (0). [6:4] override band (0).
   * - 1
     - WORD_INT
     - [4:0] integer word (16). A write outside 12 to 20, or with bits [15:5]
       set, is refused, the running word stays and STATUS[7] is set.
   * - 2
     - WORD_FRAC
     - [15:0] fraction (0)
   * - 3
     - ICP
     - [2:0] pump code (4), drives icp
   * - 4
     - STATUS
     - [0] locked, [1] ref_lost, [2] cal_fail, [3] trusted, [6:4] band, [7]
       word refused (cleared by the next accepted write), [11:8] sequencer
       state (0 idle, 1 preset, 2 search, 3 bottom, 4 release, 5 locked, 6
       fail, 7 reference return, 8 recount). Read only. Bits [0], [1], [2] and [3] are
       the pins themselves, so they are right while the reference is
       stopped. The band and the state keep their last values then.
   * - 5
     - COUNT
     - [11:0] the last window's count, 256 in lock. Read only.

A word change (WORD_INT, WORD_FRAC in fractional mode, CTRL[1]), a write of
CTRL[2] or a rising CTRL[0] restarts the sequencer.

Sequences
~~~~~~~~~

The times below are from the logic bench at word 16, with the plant built from
the model bench's table at tt (model). A window lasts 256 reference cycles,
5.12 µs.

.. list-table::
   :header-rows: 1

   * - Sequence
     - What happens
   * - Start-up
     - The output carries ref with preset 01 while the bias lines settle for
       82 µs. The search takes three or four windows (two more when two
       bands lie within a count), the bottom preset one, and the loop is
       locked and trusted about 37 µs after the search starts, 118.7 µs after
       reset (134.2 µs with a recount).
   * - Loss of lock
     - A window more than 8 counts off clears locked and trusted. The output
       returns to ref on the next cycle, vd is preset and a new search runs.
       In case loss_of_lock (a 6 % step of the ring) the loss came 5.08 µs
       after the step and trusted 37.36 µs after the loss (CI on commit
       00433c2). The search chooses the band at the temperature at which it
       runs, and the band is held while locked. Cooling after lock, for
       example from 125 °C toward -40 °C, can take the target beyond the
       band's reach: at tt and 1.8 V band 4 runs at 839 MHz at vd = 0 and
       125 °C, but reaches only 816 MHz at vd = +0.5 V and -40 °C (vco bench,
       schematic ring, make vco-crossings on commit e319aa4). Lock is then
       lost, the output returns to ref and a new search runs at the new
       temperature. No row of the specification asks for lock through a
       change of temperature, and no bench runs one.
   * - Loss of reference
     - ref_lost, hold, and locked and trusted low come 7 div cycles after the
       first missing edge, whether ref stops high or low. The output stays on
       the held ring, within 0.19 % of its frequency before the stop over the
       10 µs after it at 125 °C (row holdover_drift, drift bench on the
       transistor ring and extracted filter, CI on commit 4e872ce).
   * - Reference return
     - At the third reference edge the output goes back to ref and preset 01
       is set while hold is still high. hold drops a cycle later, and the
       search, the bottom preset and the release run again. trusted returns
       only after relock, 37.5 µs after the return in the bench.
   * - Calibration failure
     - A target that the picked band does not hold sets cal_fail after the
       search windows and one window at the bottom preset, and a lock that
       never comes sets it after two releases. The output stays on ref.

Self-test results
~~~~~~~~~~~~~~~~~

The logic bench's case self_test runs one sequence from reset on the RTL around
the model's plant at tt (plant table tests/cases/plant_tt.json). The table is
its self_test.txt from the CI run on commit e319aa4. The logic
locks at word 16, the reference stops high for 10 µs and returns, and word 20
is then written with the ring at half speed, so that no band reaches 1000 MHz
and the calibration must fail. Each time is from the step's cause. STATUS is
read through the register port at each step, and the bench checks that its
status bits agree with the pins. The case writes the whole table to
self_test.txt in its working folder.

.. list-table::
   :header-rows: 1

   * - Step
     - Time from the cause
     - locked, trusted, ref_lost, cal_fail, hold, sel, preset
     - Sequencer
     - STATUS
   * - Reset released
     - 0.01 µs
     - 0 0 0 0 0 0 01
     - preset
     - 0x0140
   * - Band search starts
     - 81.97 µs
     - 0 0 0 0 0 0 01
     - search
     - 0x0240
   * - Release from the bottom
     - 103.05 µs
     - 0 0 0 0 0 0 00
     - release
     - 0x0440
   * - Locked
     - 118.57 µs
     - 1 0 0 0 0 0 00
     - release
     - 0x0541
   * - Trusted, output on the ring
     - 118.61 µs
     - 1 1 0 0 0 1 00
     - locked
     - 0x0549
   * - Reference stops high
     - 0
     - 1 1 0 0 0 1 00
     - locked
     - 0x0549
   * - ref_lost and hold (7 div cycles)
     - 0.17 µs
     - 0 0 1 0 1 1 00
     - locked (held)
     - 0x0542
   * - Reference returns after 10 µs
     - 0
     - 0 0 1 0 1 1 00
     - locked (held)
     - 0x0542
   * - Output back on ref, preset 01
     - 0.09 µs
     - 0 0 1 0 1 0 01
     - reference return
     - 0x0742
   * - hold released
     - 0.13 µs
     - 0 0 0 0 0 0 01
     - reference return
     - 0x0740
   * - Band search starts
     - 0.83 µs
     - 0 0 0 0 0 0 01
     - search
     - 0x0240
   * - Release from the bottom
     - 21.91 µs
     - 0 0 0 0 0 0 00
     - release
     - 0x0440
   * - Locked
     - 37.43 µs
     - 1 0 0 0 0 0 00
     - release
     - 0x0541
   * - Trusted, output on the ring
     - 37.47 µs
     - 1 1 0 0 0 1 00
     - locked
     - 0x0549
   * - Word 20 written, ring at half speed
     - 0
     - 1 1 0 0 0 1 00
     - locked
     - 0x0549
   * - Restart, output on ref
     - 0.09 µs
     - 0 0 0 0 0 0 01
     - preset
     - 0x0140
   * - Band search starts
     - 0.71 µs
     - 0 0 0 0 0 0 01
     - search
     - 0x0240
   * - cal_fail, band 7 kept
     - 22.03 µs
     - 0 0 0 1 0 0 01
     - fail
     - 0x0674
   * - Two windows later
     - 32.27 µs
     - 0 0 0 1 0 0 01
     - fail
     - 0x0674

The reference-return restart skips the 82 µs wait for the bias lines, because
the analog core stayed powered. The sequencer and the band field run on the
reference, so they keep their last values while it is stopped.
