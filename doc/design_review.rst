Design review
=============

The plan was reviewed before any design work by passes that had only the
requirements and the plan. Each pass worked concrete cases by reading and by
arithmetic and reported only faults it could show. A second reading of the plan
later added the cases S1 and S2. The cases V1 to V7 came from a review of the
first closed loop, made by reading its netlists and by runs outside the
project. The cases W1 to W17 came from a review of the landed design with the drawn
filter, made by reading and by runs outside the project, and T1 to T4 from a
third reading of the plan after that review, made by reading and by arithmetic.
X1 to X4, in the last section, came from runs of the landed loop at slow and
cold, of the holdover bench and of the ring at crossings of the ranges. Each table gives every finding, its fix and what
covers it now. A finding with no run or test yet says so.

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
       comes 22.03 µs after the write with STATUS at 0x0674 and the output on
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
     - Row holdover_drift at 125 °C on tt, ss and ff, in both stopped
       states: the drift bench reads the transistor ring on the extracted
       filter's outputs over the whole 10 µs, 0.189 % (tt), 0.079 % (ss) and
       0.149 % (ff) in CI on 4e872ce. Cs's transfer gate is split with its
       middle held at vin while open, and Cs's plates and the virtual grounds
       are drawn between shields (row X2).
   * - R10
     - moderate
     - Block measurements, the loop, a 10 µs drift run and the faults come to
       about 200 CPU minutes.
     - The drift bench holds the filter alone for 10 µs. The loop bench has 90
       minutes.
     - CI time recorded in the README: 24.9 minutes of wall time and 76.5
       CPU-minutes on 8 cores in CI on e319aa4 (V5). The drift bench holds
       the filter for 10 µs after the 8 divided cycles and replays its outputs
       into the ring through hold, 81 to 111 CPU-seconds a corner.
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

Review of the drawn filter and third reading
--------------------------------------------

The review's runs were made on commit e6ce1a0. Unless a row names another run,
the figures in the last column come from `signoff sim` runs of the project's
benches outside CI, with the schematic ring and the extracted filter. Where a
row's fix belongs to later work, the row names that work by its subject.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious
     - The spur bench computed FM from vd alone into 66 fF loads and printed
       -42.25 dBc at tt (CI on dc3c1bc), while the ring's edges in the loop
       bench's ten transistor cycles at tt carried about 30 ps at 50 MHz,
       about -22.5 dBc against the -32 dBc limit. The filter's output common mode
       ripples about 160 mV peak to peak, and the ring turns common mode into
       frequency about ten times more at 50 MHz than at DC. In the layout phi1
       runs 170 µm beside cmc at minimum spacing with 19.6 fF between them,
       and 329 fF of clock lines couple into high-impedance nodes in all.
     - The spur bench reads the spur from the ring's own phase. The circuit's
       fix is the quiet common-mode work, which redraws the filter with
       shields between clock and high-impedance nets and gives the ring a
       V-to-I that rejects the common mode at 50 MHz.
     - At each corner the spur bench drives the transistor V-to-I and ring
       from the extracted pump and filter, and the ring's detrended edge
       phase gives the spur (measure.phase_tones and spur_dbc,
       tests/test_measure.py). Each mismatch sample runs the extracted filter
       alone through the ring's differential and common-mode gains at 50 MHz,
       taken from a short sine bench of the same sample's ring. The loop
       bench prints loop.spur_dbc from its ten transistor cycles by the same
       measure, against the project's row loop_spur at -32 dBc. With the
       filter's quiet nets drawn between shields (W10), CI on 4e872ce gives
       -41.03, -38.39 and -43.76 dBc from the ring at tt, ss and ff, -43.25
       to -36.07 dBc over the ten samples at tt and -38.69 to -43.25 dBc in
       the loop bench: ref_spur, ref_spur_mismatch and loop_spur are met.
       The ring's V-to-I is unchanged (T3).
   * - W2
     - serious
     - The loop bench's ten transistor cycles did not start in lock. At tt in
       the CI run on dc3c1bc their lag ran from 92.7 to 101.1° and the ring
       from 796.0 to 799.4 MHz, because the settling run's fitted oscillator ignores the
       filter's common mode, so the lock rows were figures of the behavioural
       loop alone.
     - The whole transistor loop runs in stages from the open stage, ahead of
       a regular divided edge, with the settled filter: two probes give the
       transistor ring's frequency closed, and the lock stage starts with vd
       corrected by the secant through their second cycles. Its ten lock
       cycles follow one cycle of start-up, and run at 30 ps at ff, where
       40 ps left the ring's frequency wandering 500 ppm from cycle to cycle.
       The bench fails when their lag drifts by more than 1° across them.
     - Loop bench in CI (benches/loop.py), whose rows lock_typical, lock,
       lock_frequency and model_agreement come from the ten transistor
       cycles. In runs outside CI on commit 2e4dc33 they drifted by +0.26°,
       −0.06° and −0.12° at tt, ss and ff, and ran −67.8, +8.6 and +37.3 ppm
       from the target. tests/test_loop.py checks the stages' start, the
       correction and the failure on a drift over 1°.
   * - W3
     - serious
     - The model bench scaled one band's curve onto all the others and swept
       the integer words alone. With every band's own curve bandwidth_min at
       ss is about 0.72 MHz (word 20 in band 6 at vd +0.39 V), not 0.80, and
       the loop's bandwidth spreads 3.1 times over words and corners, more
       than 1 to 3 MHz allows, so no fixed pump current meets both rows.
     - The model bench measures every band's own curve and sweeps the
       fractional words. The design's fix is the loop-gain calibration work,
       in which the sequencer will set icp after the band search so that the
       loop's gain is the same at every word, band and corner.
     - The model bench (benches/loop_model.py, tests/test_model.py) runs
       every band's curve at vd -0.5, 0, +0.25 and +0.5 V and every word from
       12 to 20 in 1/64 steps, and prints the closed-loop -3 dB bandwidth
       beside the crossover. bandwidth_min is 0.731 MHz at ss (word 20, band 6,
       vd +0.386 V), 1.008 MHz at tt and 1.46 MHz at ff (README, Model
       bench). The row is missed and stands on the pending list. The
       calibration is not covered yet, and the loop-gain calibration work
       will cover it.
   * - W4
     - serious
     - The ring-noise measurement kept only vectors named onoise.DEVICE,
       while ngspice names a resistor's noise onoise_r.DEVICE.rbody and
       .rhead, so every resistor was dropped. The unit test's raw file used
       an invented name. With resistors kept, jitter_integer at ss lies over
       its 12 ps.
     - The measurement keeps every device's noise, resistors included, and
       the bench fails unless its groups add up to onoise_spectrum within
       0.5 dB. The quieter ring is the loop-gain calibration work.
     - ring_noise bench (benches/phase_noise.py, make ring-noise) and
       tests/test_ring_noise.py, which reads tests/cases/noise_devices.raw,
       written by ngspice from tests/cases/noise_devices.sp. With resistors
       the ring gives -91.18, -92.28 and -89.76 dBc/Hz at 1 MHz at tt, ss and
       ff. The model bench gives jitter_integer 10.85 ps at tt and 12.33 ps at
       ss (the ss run on commit 6de369d), and the row is missed at ss and
       stands on the pending list. The quieter ring is not covered yet, and
       the loop-gain calibration work will cover it.
   * - W5
     - serious
     - A slip leaves trusted high while the clock is off. On the logic
       bench's plant in closed loop, a +6 % step of the ring kept trusted
       high for 5.05 µs while the ring ran up to +16 %, and a slow drift into
       the rail kept it high for 33 µs with the ring 1.5 to 3.2 % slow. Lock
       is judged only by the count over 256 reference cycles, and the
       loss_of_lock case never checks the output while trusted is high.
     - In the monitor work lock_detect will sample ref on div's rising edge
       through two flip-flops. A sample of 0 while locked clears locked and
       trusted at once.
     - Not covered yet. The monitor work will cover it with logic bench cases
       of ring steps of +6 % and -6 % and slow drifts into each rail, on
       plant tables at tt, ss and ff, each checking that trusted is low
       whenever the output is more than 1 % off target.
   * - W6
     - serious
     - A stopped ring or divider hangs the sequencer. With the ring stopped
       for 200 µs while locked, locked and trusted stayed high for 10.09 µs,
       and the sequencer then stayed in SEARCH until the ring restarted,
       with no cal_fail. The monitor waits for a handshake that div never
       answers, and PRESET waits on word_busy in the same way.
     - In the monitor work a div_monitor, a Gray counter in div sampled in
       ref, will set div_dead after about eight reference cycles with no
       change. div_dead clears locked and trusted, lets the search end in
       cal_fail, ends every wait on div and clears the mux's ck side.
     - Not covered yet. The monitor work will cover it with logic bench cases
       of the ring stopped while locked and during the search, and with div
       stopped in the reset test.
   * - W7
     - serious
     - The benches carried their own time limits in seconds. A clean clone of
       e6ce1a0 run beside other simulations (load 15 to 21 on 8 cores) ended
       SIGNOFF FAIL after 103 minutes on those limits alone. Idle, CI on
       dc3c1bc took 81 minutes and about 312 CPU-minutes on 8 cores, so a
       2-core machine would need about two and a half hours.
     - No limit inside a bench counts seconds. Limits count cycles, steps or
       runs, and the sign-off command's minutes are each bench's only clock.
       The whole of CI aims at 100 CPU-minutes, with a share for each bench.
     - benches/bench.py runs every deck with no time limit of its own, and
       no bench holds one in seconds. Each bench's CPU stands in the README's
       CPU table with its CI run on 8 cores. CI on e319aa4 took 24.9
       minutes and 76.5 CPU-minutes there, within both aims. Pinned to two
       cores, CI on 3b9e530, before the filter's shields, took 42.7 minutes
       and 82.9 CPU-minutes.
   * - W8
     - moderate
     - At ss on the extracted filter s2 opens 2.09 ns after ref falls,
       against 0.69 ns on the schematic. Nothing holds the op amp's input
       common mode, which drifts from 0.95 to 1.36 V over 300 ns. The
       settling bench reads at the ref edge, where a kick has already landed,
       and its final value still moves by 0.33 %.
     - In the quiet common-mode work the transfer gates and their drivers
       will be sized so that s2 opens within 1 ns at ss after extraction,
       ties of about 100 kΩ will hold the virtual grounds at vcm, and the
       bench will read when s2 falls against a final value taken once the
       common-mode drift has stopped.
     - Not covered yet. transfer_settling stands on the pending list. The
       quiet common-mode work will cover it with transfer_settling on the
       extracted filter at tt, ss and ff.
   * - W9
     - moderate
     - On the schematic at tt s1 rises 0.125 ns before s2 falls, so xt4 and
       xt2 are on together and short Cz's bottom plate to the virtual
       ground. The gap is set before chains of unequal depth and relies on
       about 20 fF of assumed wiring, where 9 to 16 fF were extracted.
     - In the quiet common-mode work the phase generator's final s1, s1b, s2
       and s2b lines will feed back into its latch, with its delay set by
       devices.
     - Not covered yet. The quiet common-mode work will cover it.
   * - W10
     - moderate
     - layout/loopfilter.tcl (817 lines) places one metal4 track per net in
       order of first appearance, which is a small general router. Its two
       sides are not mirrored. cmc couples 37.1 fF into vcn and 26.0 fF into
       vcp, an 8 % imbalance in the common-mode sense, and vgn has 29.6 fF to
       setn, which floats outside preset.
     - In the quiet common-mode work a short script for this block will write
       out each band's track order, put vss shields between every clock or
       steering line and every high-impedance net, and mirror the n side from
       the p side net for net. setn and setp will be held at vcm outside
       preset.
     - layout/loopfilter.tcl draws the virtual grounds, Cs's plates, cmc,
       the refresh plates, vbp, vcm and vin between grounded shields in every
       channel and on their risers, each side of the network on its own edge,
       and mirrors the two sides' lengths. In its extraction at 7a8ff6b the
       five largest couplings from clock nets into high-impedance nets are s1
       into xp 18.4 fF, phi1 into cmc 2.9 fF, phi2 into vbp 2.1 fF, s2 into
       vgn 2.0 fF and phi1 into a refresh plate 1.7 fF; the first misses the
       2 fF aim, since Cz's plates are not shielded. setn and setp are not held
       outside preset, and no longer reach the virtual grounds.
   * - W11
     - moderate
     - The vco bench read band ends 2.5 ns after the ring started, before it
       settled, which put band 7 at -0.5 V 1.5 % high and the overlap of
       bands 6 and 7 at tt and 125 °C at 18.95 %. Those two bands overlap
       least, because their step is C0 alone.
     - Band ends are read after 8 ns over at least 10 periods. The wider
       overlap margin, with C0 trimmed for at least 25 %, is the loop-gain
       calibration work.
     - vco bench (RING_SETTLE and RING_PERIODS in benches/bench.py,
       tests/test_bench.py) and vco_check (make vco-check), which adds band 6
       at +0.5 V and band 7 at -0.5 V at 125 °C against a long run read after
       40 ns over 40 periods. Settled, bands 6 and 7 overlap by 22.48 % at tt and
       125 °C. The wider margin is not covered yet, and the loop-gain
       calibration work will cover it.
   * - W12
     - moderate
     - divider_top_band ran band 7 at vd = +0.5 V, but the filter drives vd
       further, and the ring reaches about 3.7 % more at +0.8 V. The wire
       loads are thin, with 8 fF on each ring node and none on the control
       lines, the static lines or the nets between blocks. At 16 fF a ring
       node range_high at ss and -40 °C is 973 MHz.
     - divider_top_band runs band 7 at the highest control voltage that the
       filter holds, from a run of the filter pumped to its top. Wire loads
       from a floor plan, and a range check with the ring's node loads
       doubled, are the loop-gain calibration work.
     - Rows divider_top_band at -40 and 125 °C on every corner and
       divider_top_band_hot_low_supply at ff, 125 °C and 1.71 V (vco bench,
       tests/test_vco.py). On commit 9698de3 the filter held vd at 1.59 to
       1.81 V and band 7 ran there 3.0 to 5.6 % above its end at +0.5 V. The
       run at ff, 125 °C and 1.89 V stopped in the sweep, because band 7 ran
       faster than the frequency that sets its time step. The wire loads are
       not covered yet, and the loop-gain calibration work will cover them.
   * - W13
     - moderate
     - Lock takes 118.6 µs from reset at every integer word and 134.2 µs at
       19.75, against 40 µs in the plan. The fixed wait of 4096 reference
       cycles (82 µs) for the ring's filtered bias lines is 69 % of it, and by
       arithmetic a lock on the second attempt takes about 198 µs, over the
       logic bench's 142 µs limit.
     - In the monitor work every filtered line of the ring will be precharged
       at start-up and the wait sized from the slowest line's settling at ss
       and -40 °C. The bench's limit will be the worst case by arithmetic.
     - Not covered yet. The monitor work will cover it, with lock time from
       reset recorded at every integer word at tt.
   * - W14
     - minor
     - outbuf's edges into 200 fF are 152 ps at tt and 175 ps at ss, where
       its comment claims 150 ps, and its duty is 47.7 % at ss.
     - Edges under 150 ps and a duty of 45 to 55 % at every corner, measured
       by a bench as a project row.
     - Not covered yet. The loop-gain calibration work will cover it.
   * - W15
     - minor
     - The area bench scales the vco's and bias's device areas by 49.5, a
       factor fitted on the channel-routed filter. Most of the vco's device
       area is MOS capacitors, whose footprint is about their gate area, so
       its 0.474 mm² is likely about ten times too high.
     - The vco and bias estimated from each device's drawn footprint, with a
       stated routing factor.
     - Not covered yet. The loop-gain calibration work will cover it.
   * - W16
     - moderate
     - WORD_INT accepts 20 with a fraction, up to 1049.99 MHz. STATUS bits
       [3:0] come from the div domain into reg_rdata unsynchronised.
     - In the monitor work a fraction with WORD_INT 20 will be refused and
       STATUS will say so. The div-domain bits will be synchronised into ref,
       and those that must read while ref is stopped documented as
       asynchronous in the datasheet's register map.
     - Not covered yet. The monitor work will cover it.
   * - W17
     - minor
     - benches/blocks.py, loop.py and ring_noise.py imported each other in a
       circle.
     - benches/bench.py holds the runner, the constants and the ring deck,
       and no bench script imports another.
     - tests/test_bench.py checks that no script under benches/ imports
       another.
   * - T1
     - serious
     - A loop-gain calibration from the chord between vd = 0 and the bottom
       preset misjudges the slope at the lock point by 0.74 to 1.23 times at
       ss, because the slope falls about 1.6 times over the range and the
       preset sits at -0.44 V, not -0.5 V. Word 16.625 at ss in band 5 at
       vd +0.38 V then gets 0.95 MHz. Counts cannot see Icp/Cs at all.
     - A third count at preset 11 (about +0.4 V) and a parabola through the
       three counts will locate the lock point, and the slope will be taken
       there. The calibration aims at the window's geometric centre, about
       1.7 MHz. Where margin is short, the pump's unit current will be
       referred to a switched-capacitor resistor clocked by ref, with a MIM
       unit matched to Cs.
     - Not covered yet. The loop-gain calibration work will cover it with the
       model's bandwidth rows under the calibration's own rule at every word
       in 1/64 steps, at every corner and at the crossings, and logic bench
       cases that check the chosen code against the model's.
   * - T2
     - serious
     - Precharging only the static lines leaves tail_bias (500 kΩ into 10 pF,
       a time constant of 5 µs, or 20 to 50 µs if its capacitor grows)
       settling through the search. The ring runs slow at the SEARCH count
       and faster at the BOTTOM count, so the chord grows by about 33 counts,
       icp clips and the first attempt fails.
     - Every filtered line of the ring, tail_bias included, will be
       precharged, and the wait sized from the slowest line settling to
       0.1 % of frequency at ss and -40 °C.
     - Not covered yet. The loop-gain calibration work will cover it with a
       start-up bench of bias and ring from enable at ss and -40 °C that
       records each line's settling.
   * - T3
     - serious
     - Cascoded V-to-I tails have no headroom at ss, -40 °C and 1.71 V, where
       the low side is already 20 mV short of saturation and xctl_mp has
       0.10 V across it at vd = +0.5 V. A replica driver on tail_bias adds
       unfiltered noise on a node about 12 times as sensitive as vd, about
       -85 dBc/Hz at 1 MHz from 20 nV/√Hz.
     - The common-mode path will be measured first, then cut by a larger,
       precharged tail_bias capacitor or by less capacitance at the pair's
       sources. A cascode only with a headroom bench at ss and -40 °C over
       vd ±0.65 V, and no active driver on tail_bias.
     - Not covered yet. The quiet common-mode work will cover it with the
       ring's frequency change for a 50 mV common-mode sine at 50 MHz, at
       least ten times below the first cut's. The spur bench's sine bench
       already gives the first cut's common-mode gain, 124 kHz/mV at 50 MHz
       at tt on commit 083644d.
   * - T4
     - serious
     - The spur bench with the ring in each of its 13 runs, three corners and
       ten mismatch samples, would cost about 96 CPU-minutes alone, against
       100 for the whole of CI.
     - The mismatch samples run the extracted filter alone, through the
       ring's gains from a short sine bench. The filter and ring run together
       at the three corners only, from the filter's settled state.
     - Spur bench (benches/spur.py, tests/test_spur.py). In CI on 813635e
       its three corners took 106 to 136 CPU-seconds and its ten samples 59
       to 68 each, 16.4 CPU-minutes in all, since each sample measures the
       gains of its own mismatched ring (README's CPU table).

Later findings
--------------

Runs of the landed loop and of the ring at crossings of the ranges, and of the
holdover bench read over the whole hold, gave four more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - serious
     - At ss, -40 °C, 1.71 V mid-rail transfer gates left 70 % of Cs each transfer, and the loop never settled.
     - Network at 0.15 of the supply on nmos switches, pmos-input op amp.
     - Rows transfer_left*, signoff/loopfilter.toml. The transistor loop there (make loop-cold) stays pending.
   * - X2
     - serious
     - Ref stopped high: the railed Cs coupled 15 to 20 fF into the virtual grounds; output moved 0.98 % before hold.
     - Quiet nets between grounded shields; cmc's keeper opens in hold.
     - Row holdover_drift, ring on recorded outputs.
   * - X3
     - serious
     - Word 12, ff, 125 °C, 1.89 V: band 0 counted 293, past the assumed span; cal_fail, though it held 600 MHz.
     - Bottom-preset count of the picked band; kept up to its mid count stepped up.
     - Row band_search_range; hot-plant cold starts.
   * - X4
     - minor
     - Locked hot, then cooled: band 4 (tt, 1.8 V) runs 839 MHz at 125 °C, vd = 0; at -40 °C it tops at 816 MHz.
     - Datasheet's Loss of lock row states it.
     - Case loss_of_lock; no bench moves temperature.
