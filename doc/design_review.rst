Design review
=============

The plan was reviewed before any design work by passes that had only the
requirements and the plan. Each pass worked concrete cases by reading and by
arithmetic and reported only faults it could show. A second reading of the plan
later added the cases S1 and S2. The cases V1 to V7 came from a review of the
first closed loop, made by reading its netlists and by runs outside the
project. The table gives each finding, its fix and what covers it now. A
finding with no run or test yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The detector pulls in only from below. A divided edge that lands while
       ref is low is cleared, so a slipping loop averages +Icp·T/4 a cycle and
       a loop released above its target runs to the top of its band.
     - The band search picks the band whose count at vd = 0 is nearest the
       target, presets vd to -0.5 V for one window and releases from there. A
       wait over four windows starts a new search, and a second miss sets
       cal_fail.
     - Logic bench (make logic, plant from the model bench's table at tt):
       cold starts at words 12 to 20 and three fractional words each check the
       band nearest the target, preset 01, 10 and then 00 before the output
       leaves ref, and the locked frequency. lock_never_comes shows two
       releases with a search between, then cal_fail with the output on ref,
       and no_band_holds shows cal_fail without a release. fault_logic
       reverses the search's comparison and fails nine checks. Model cold
       start at every word (model bench, tt, ss, ff): released from -0.5 V
       every word locks, and started 8 % fast none does. The loop bench at
       every corner starts at vd = 0, drives preset 10 through the filter and
       pulls in from the bottom after the release (V3). The self_test case
       writes word 20 with the ring at half speed after a lock, and cal_fail
       comes 16.71 µs after the write with STATUS at 0x0674 and the output on
       ref.
   * - R2
     - serious
     - ref_monitor sampling ref on div reads 1 at every div edge in lock, so
       ref_lost would rise after every lock and hold would freeze the loop.
     - A flip-flop toggled by ref is synchronised into div, and each change
       counts as a ref edge.
     - Logic bench cases ref_stopped_high and ref_stopped_low: ref_lost 7 div
       cycles after the first missing reference edge, with hold high and
       locked and trusted low. No ref_lost over two locked windows in every
       integer and fractional cold start. The reference edges are counted in
       three-bit Gray code, because a single toggle aliased with div near 25
       MHz during the search.
   * - R3
     - serious
     - The mux without a reset powers up at random. With the ck side set and
       the ring stopped, clkout freezes. With both sides set, a 100 ps pulse
       appears.
     - rst_n clears the ck side asynchronously, so clkout carries ref from
       reset whatever ck does.
     - Row mux_min_pulse at tt, ss and ff (mux bench, schematic). From
       power-up with the ring held high clkout follows ref, and five select
       changes at different ring phases, six resets while the ring is selected
       and a last reset as the ring stops high give a shortest pulse of 493 ps
       (tt), 474 ps (ss) and 486 ps (ff), with no runt and no stop (row
       mux_checks). fault_mux clocks the ring-side enable flip-flops on the
       rising edge and gives 229 ps at tt.
   * - R4
     - serious
     - A beta-multiplier ring current spreads 0.53 to 1.93 times at the
       crossings, which moves the bands off 600 to 1000 MHz.
     - ib_vco comes from a temperature-compensated sum of PTAT and CTAT
       currents on res_high_po. The bands at tt are widened to 430 to 1450
       MHz, and the divider counts up to the ring's highest frequency.
     - Rows range_low, range_high and band_overlap at -40 and 125 °C on tt, ss
       and ff (vco bench, schematic, compensated bias), and rows
       divider_top_band and divider_top_band_hot_low_supply: the divider counts
       11 and then 22 with band 7 at the highest vd that the loop filter holds,
       at every corner and temperature and at ff with 125 °C and 1.71 V. The
       crossings of bias_tb.sp, detector_tb.sp and divider_tb.sp pass (make
       crossings).
   * - R5
     - serious
     - A ring at -90 dBc/Hz at 1 MHz gives about 10 ps through this loop, and
       13.3 ps in all at ss against the 12 ps limit.
     - The ring targets -96 dBc/Hz at 1 MHz at tt and -94 dBc/Hz at ss.
     - Row jitter_integer at every corner (model bench), with each source's
       part printed, and the ring's phase noise by source from the ring_noise
       bench (V1). The ring now gives -91.2 dBc/Hz at 1 MHz at tt.
   * - R6
     - serious
     - Without dither the MASH repeats every 8 cycles at word 16.25 and puts a
       -10 dBc tone at 6.25 MHz.
     - A seeded pseudo-random dither of a quarter of full scale enters the
       second accumulator, added only while the first residue lies between 1/8
       and 7/8 of full scale, so the second carry stays 0 or 1.
     - tests/test_mash.py: the RTL against the Python reference over 2^16
       cycles at eight words, its mean and range, and the fs/8 component at
       16.25, 36 dB lower with dither than without. Row frac_spur (model
       bench) over 800 to 850 MHz at fractions 64/65536 from each integer and
       1/64, 1/8, 1/4, 1/3, 3/8, 1/2, 5/8, 3/4 and 7/8. The modulator is
       pipelined in 4-bit digits, and the reference model gives its sequence
       cycle by cycle, 9 div edges after the accumulators. tests/test_mash.py
       checks that delay against models one edge early, one edge late and
       unpipelined, a pause and restart after 1 and 50 edges, and the d_cosim
       co-simulation.
   * - R7
     - serious
     - Icp·kv/Cs spreads -25 to +37 % over the corners, and a lock point 8 %
       below band centre at ff gives 3.05 MHz with 45.4°.
     - Mid-code Icp of 16.5 µA, and the band search keeps the lock point near
       the band centre.
     - Rows bandwidth_min, bandwidth_max and phase_margin over every word at
       every corner (model bench), with the band that the search picks and the
       local Kvco at its lock point.
   * - R8
     - moderate
     - Settling to 0.1 % in the transfer phase needs about 3 mS in the op amp,
       more than a 1.5 mW loop filter allows.
     - The loop filter is budgeted at 2 mW.
     - Power row at tt from the loop bench: 4.66 mW for the whole analog core
       in lock on the schematic. The loop filter's own share is not measured
       alone yet. Row transfer_settling of signoff/loopfilter.toml (its
       settling bench on the extracted filter, 5 ns of net up at pump code
       100, vd at the end of the transfer against the same transfer left to
       run), CI on the commit that joins the extracted filter's fingers:
       0.277 % at tt, 0.996 % at ss and 0.432 % at ff (2.42, 1.00 and 0.51 %
       before the fingers were joined, which moved where the op amp's floating
       input common mode starts), short of 0.1 % and pending.
   * - R9
     - moderate
     - With ref stopped high, dn rails Cs during the eight div cycles before
       hold, and the open switches then leak the railed Cs into Cz at 125 °C.
     - hold also shorts Cs to the common mode. The loop filter does so through
       a transmission gate on each sampling capacitor.
     - Row holdover_drift at 125 °C on tt, ss and ff (drift bench, extracted
       filter), in both stopped states: 0.029 % (tt), 0.0034 % (ss) and
       0.050 % (ff), against 0.0076, 0.0052 and 0.033 % on the schematic.
       Cs's transfer gate is split with its middle held at vcm while open,
       because the railed Cs leaked through it before hold and moved the
       output 0.96 % at ff.
   * - R10
     - moderate
     - Block measurements, the loop, a 10 µs drift run and the faults come to
       about 200 CPU minutes.
     - The drift bench holds the filter alone for 10 µs. The loop bench has 90
       minutes.
     - CI time recorded in the README: 56 minutes of wall time and 180
       CPU-minutes on 8 cores (V5). The drift bench holds the filter alone for
       10 µs after the 8 divided cycles, 2 to 3 minutes a corner.
   * - S1
     - serious
     - With resistor degeneration on a compensated ring current, kv is nearly
       constant, so a pump on the beta multiplier makes the loop gain follow
       1/(µ·R²). That spreads 0.5 to 1.9 times, about 0.9 to 3.4 MHz, and the
       sign-off corners, which pair hot with high R, hide it.
     - ib_pump comes from the same compensated current as ib_vco, so the gain
       follows 1/(R·Cs) again.
     - bias_tb.sp at the crossings: ib_pump is 0.250 of ib_vco at slow and
       cold, at fast and hot with 1.71 V and at tt with high and low
       resistors. Rows bandwidth_min, bandwidth_max and phase_margin at hot
       with low R (ff, 125 °C, 1.71 V) and at cold with high R (ss, -40 °C) in
       the model_gain bench. Both meet them since the model runs the filter's own
       difference equation (Design failures, "Model against transistors"):
       63.3° at cold with high R, where the bilinear map of the prototype gave
       44.6°.
   * - S2
     - serious
     - When the reference returns after a stop, a loop released from its
       drifted control voltage, 10 % high, runs to the top of its range while
       locked and trusted read high.
     - ref_lost latches and trusted stays low. When ref returns, the output
       stays on ref, the filter is preset before hold drops, and the band
       search and release from -0.5 V run again. trusted returns only after
       relock.
     - Logic bench case ref_returns_drifted: the reference stops for 200 µs
       with the ring 10 % high. The output is back on ref at the third
       reference edge, the filter is preset a cycle before hold drops, and the
       loop searches, is released from the bottom and relocks at 800 MHz 37.5
       µs after the return. No cycle has trusted high off target. The
       self_test case stops the reference for 10 µs in lock: ref_lost and
       hold come 7 div cycles later, STATUS shows them as the pins do, and the
       loop is trusted again 37.53 µs after the return.
   * - V1
     - serious
     - The ring's phase noise was about -71.6 dBc/Hz at 1 MHz from 800 MHz at
       tt, against -96 dBc/Hz in the plan, which alone gives about 69 ps
       through this loop. The bias and the starve-line diodes set it.
     - Each starving device is split into a static half on a line filtered at
       16 kHz after its last diode and a control half, the V-to-I tails hang
       on a filtered copy of ib_vco, and the NMOS control devices run at L 1
       µm.
     - ring_noise bench (make ring-noise, schematic, estimate from the impulse
       sensitivity function and .noise at the cycle's bias points, run
       outside CI with every device's noise): -91.2, -92.3 and -89.8 dBc/Hz
       at 1 MHz at tt, ss and ff, and -59.4, -61.1 and -57.6 dBc/Hz at
       100 kHz. The resistors' noise, which the bench once left out, costs
       0.2 dB at 1 MHz and 1.6 dB at 100 kHz at tt. By source in
       doc/plots/phase_noise_tt.png. Short of -96 dBc/Hz. The model's jitter
       row carries it.
   * - V2
     - serious
     - The V-to-I tails left saturation in the lower part of the control
       range, at tt with vd = -0.5 V and at ss, -40 °C and 1.71 V from -0.25
       V, so Kvco at the release point was 0.57 times its mid-range value.
     - The filter's output common mode moves to 0.56 of the supply, and the
       pair is wide and short.
     - Operating points of the ring at each corner and temperature
       (schematic): the tails are saturated over the whole range at every
       sign-off corner and at -40 and 125 °C on tt and ff, and 20 mV short at
       ss and -40 °C (pending). The model uses the measured local Kvco at each
       word's lock point.
   * - V3
     - serious
     - The loop bench set its start by .ic with preset held at 00, so no CI
       run went through the preset ladder, the release or the pull-in from
       -0.5 V.
     - The settling run starts at vd = 0, drives preset 10 through the filter
       for 49 reference cycles, releases it on a reference edge and pulls in
       from the bottom. It fails when vd at the release is more than 0.08 V
       from -0.5 V, which a swapped or dead tap cannot meet.
     - Rows lock, lock_frequency and model_agreement at every corner (loop
       bench, schematic): vd at the release was -0.481 V (tt), -0.445 V (ss)
       and -0.522 V (ff), the loop slipped 9, 12 and 8 cycles after the
       release, the last 1.5, 2.5 and 1.1 µs after it, and settled to 1.48°,
       2.86° and 1.30°. tests/test_loop.py holds the preset check. The
       settling run has since moved to the lock point: CI reads vd under
       preset 10 at the filter's operating point through the same check, and
       the pull-in from the bottom is make bottom's, outside CI.
   * - V4
     - serious
     - loop.lock_error_deg was printed whether or not the window had settled.
     - A window whose lag drifts by no more than 1° across its 32 cycles
       gives its mean lag's error; one that drifts more gives its worst
       cycle's error and its measured frequency error, with settled = 0, so a
       row that it misses fails with a figure; one that slips gives nan.
     - tests/test_loop.py and tests/test_measure.py: a steady window gives its
       lock error, and a drifting window or one with a slip gives nan and
       stops the bench.
   * - V5
     - serious
     - CI was too close to its limits, and the ff open-loop run stalled on the
       10 µs transient operating point.
     - A 5 ns transient operating point, 100 ps steps in the settling run, the
       split of the specification at every corner, and the whole transistor
       loop as make targets.
     - The ff operating point ends in about 200 s with the 5 ns fallback. CI
       on a clean clone took 56 minutes of wall time and 180 CPU-minutes on 8
       cores, over the aim of 30 minutes and 100 CPU-minutes, and the loop
       bench took 35 minutes at ff, over a third of its 90. It stands on the
       pending list.
   * - V6
     - moderate
     - rst_n cleared the mux's ring-side enable in the middle of a ring high
       phase, which left a 345.6 ps pulse at tt while no row read the figure.
     - A low rst_n holds the second ring-side flip-flop's input high, so the
       enable falls at the ring's next falling edge, and a copy of rst_n
       delayed by about 5 ns clears the ring side for a stopped ring.
     - Row mux_min_pulse at every corner, with six resets while the ring is
       selected: 474 ps at the worst corner (as R3).
   * - V7
     - moderate
     - bias.sp's start-up pull-ups, pfet_01v8 at W 0.42 µm and L 20 µm, sit in
       a model bin with a negative Pclm at ss.
     - The pull-ups use W 0.5 µm.
     - Row model_bins (opcheck bench): every block's operating point with the
       model check on, 0 failures at tt, ss and ff. On the old bias.sp at ss
       it reports one.
