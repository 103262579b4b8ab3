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
comes from the model, the schematic or an extracted layout. No block is drawn
yet, so every figure below is from schematics with junction areas and estimated
wire loads.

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

with Cr equal to Cs. A small capacitor Ca carries the common-mode reference to
the virtual ground each cycle. Because the virtual ground has no differential
voltage, Ca moves only common-mode charge and holds the op amp's input common
mode without touching the loop.

The open loop is L(s) = Kd·Z(s)·2π·Kvco/(s·N) with Kd = Icp/π, plus about three
quarters of a reference period of sampling delay.

.. list-table:: Loop values at tt, 800 MHz, N = 16
   :header-rows: 1

   * - Quantity
     - Value
   * - Icp, steered, sum of source and sink (code 4 of icp[2:0])
     - 16.5 µA
   * - Cs, Cr, Cp, Cz per side
     - 1.2 pF, 1.2 pF, 0.9 pF, 27 pF
   * - Ca per side
     - 0.2 pF
   * - Zero, pole
     - 0.35 MHz, 11 MHz
   * - Kvco/f
     - 0.40 per volt of vd in band 4 (benches/vco_tuning.sp at tt)
   * - Crossover, phase margin (equations above, 0.75 T of delay)
     - 1.7 MHz, 60°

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
     - Stops the transfer, dumps the pump and shorts Cs to the common mode
   * - preset1, preset0
     - 01 holds vd at 0, 10 holds vd at -0.5 V, 00 runs the loop
   * - icp2, icp1, icp0
     - Pump current (4 + code) units of 1.03 µA on each of source and sink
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
bench in benches/ at tt, on the schematic. The whole analog core draws 4.66 mW
in lock at 800 MHz in the loop bench's ten transistor cycles at tt.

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
       recycling folded-cascode op amp with switched-capacitor common-mode
       feedback, the switched-capacitor network, the common-mode reference and
       the preset ladder.
     - not measured alone yet
   * - vco
     - Degenerated NMOS V-to-I, three current-starved stages with a 3-bit MIM
       band switched on the bottom plate, full-swing output stage.
     - 2.08 mW at 800 MHz (vco_tuning.sp)
   * - divider
     - Four 2/3 cells with range extension, the first in TSPC, and a word
       register loaded once a cycle.
     - 0.28 mW at 800 MHz (divider_tb.sp)
   * - mux
     - Glitch-free multiplexer of falling-edge flip-flops, two per clock, with
       the ring side cleared by rst_n.
     - 0.077 mW at 800 MHz (mux_tb.sp)
   * - outbuf
     - Inverter chain into the 200 fF clock root.
     - 0.76 mW at 800 MHz (mux_tb.sp)

Logic
-----

The logic is not built yet. This section states what it must do, so that the
analog blocks are designed against it.

.. list-table::
   :header-rows: 1

   * - Module
     - Domain
     - Function
   * - mash2
     - div
     - Second-order MASH 1-1 with a 16-bit fraction and a seeded dither of a
       quarter of full scale in the second accumulator. Built, in
       rtl/mash2.sv.
   * - monitor
     - div, read in ref
     - Counts div edges over 256 ref cycles; the count crosses to ref by
       handshake.
   * - sequencer
     - ref
     - Reset, preset vd to 0, pick the band whose count is nearest the
       target, preset vd to -0.5 V for one window, release, wait for lock,
       select the ring. A wait over four windows starts a new search, and a
       second miss sets cal_fail and keeps the bypass, as does a target no band
       holds.
   * - lock_detect
     - ref
     - Locked after two windows within ±2 counts, lost after one window
       outside ±8 counts.
   * - ref_monitor
     - div
     - A flip-flop toggled by each ref edge is synchronised into div. Eight div
       cycles with no change set ref_lost, assert hold and clear trusted.
   * - regs
     - ref
     - CTRL, WORD_INT, WORD_FRAC, ICP, STATUS.

ref_lost latches. When the reference returns, the ring has drifted and a loop
released from that control voltage could be above its target and run to the
top of its range. The output therefore stays on ref and trusted stays low. The
filter is preset before hold drops, the band search and the release from
-0.5 V run again, and trusted returns only after relock.
