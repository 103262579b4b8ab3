Design review
=============

The plan was reviewed before any design work by passes that had only the
requirements and the plan. Each pass worked concrete cases by reading and by
arithmetic and reported only faults it could show. A second reading of the plan
later added the cases S1 and S2. The table gives each finding, its fix and what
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
       target, presets vd to -0.5 V for one window and releases from there.
       A wait over four windows starts a new search, and a second miss sets
       cal_fail.
     - Runs loop_bottom and loop_fast at tt (make bottom, make fast, whole
       transistor loop, schematic). Released from vd = -0.5 V, the loop slipped 8
       cycles, the last at 1.5 µs, and settled at 800.01 MHz with a lock
       error of 1.65°. Started 8 % fast at vd = +0.20 V, it ran away to
       vd = +0.60 V and 983 MHz. The logic's search and release are not
       built yet.
   * - R2
     - serious
     - ref_monitor sampling ref on div reads 1 at every div edge in lock, so
       ref_lost would rise after every lock and hold would freeze the loop.
     - A flip-flop toggled by ref is synchronised into div, and each change
       counts as a ref edge.
     - Not covered yet. The logic is not built, and its bench stands on the
       pending list.
   * - R3
     - serious
     - The mux without a reset powers up at random. With the ck side set and
       the ring stopped, clkout freezes. With both sides set, a 100 ps pulse
       appears.
     - rst_n clears the ck side asynchronously, so clkout carries ref from
       reset whatever ck does.
     - Run mux_powerup at tt (make mux-powerup, schematic). With the ring
       held low and held high, clkout gave 3 reference edges during reset
       and 15 in the 300 ns after it. With the ring selected and a reset
       entered in the middle of a ring high phase, the shortest high pulse
       was 476 ps.
   * - R4
     - serious
     - A beta-multiplier ring current spreads 0.53 to 1.93 times at the
       crossings, which moves the bands off 600 to 1000 MHz.
     - ib_vco comes from a temperature-compensated sum of PTAT and CTAT
       currents on res_high_po. The bands at tt are widened to 430 to
       1450 MHz, and the divider counts up to the ring's highest frequency.
     - Run ring_ends at ss and ff (make ring-ends, schematic, compensated
       bias). Band 0 spans 356 to 521 MHz at ss and 502 to 799 MHz at ff,
       band 7 spans 980 to 1319 MHz at ss and 1261 to 1858 MHz at ff, for
       vd from -0.5 to +0.5 V. The divider at 1858 MHz is not checked yet.
   * - R5
     - serious
     - A ring at -90 dBc/Hz at 1 MHz gives about 10 ps through this loop, and
       13.3 ps in all at ss against the 12 ps limit.
     - The ring targets -96 dBc/Hz at 1 MHz at tt and -94 dBc/Hz at ss.
     - Not covered yet. The loop model and its jitter row are pending.
   * - R6
     - serious
     - Without dither the MASH repeats every 8 cycles at word 16.25 and puts
       a -10 dBc tone at 6.25 MHz.
     - A seeded pseudo-random dither of a quarter of full scale enters the
       second accumulator, added only while the first residue lies between
       1/8 and 7/8 of full scale, so the second carry stays 0 or 1.
     - tests/test_mash.py: the RTL against the Python reference over 2^16
       cycles at eight words, the mean and the range, and the fs/8
       component at 16.25, 36 dB lower with dither than without. The model's
       fractional-spur sweep is pending.
   * - R7
     - serious
     - Icp·kv/Cs spreads -25 to +37 % over the corners, and a lock point 8 %
       below band centre at ff gives 3.05 MHz with 45.4°.
     - Mid-code Icp of 16.5 µA, and the band search keeps the lock point near
       the band centre.
     - Not covered yet. The model's bandwidth and margin rows are pending.
   * - R8
     - moderate
     - Settling to 0.1 % in the transfer phase needs about 3 mS in the op amp,
       more than a 1.5 mW loop filter allows.
     - The loop filter is budgeted at 2 mW.
     - Power row at tt from the loop bench (schematic): 4.66 mW for the
       whole analog core in lock. The loop filter's own share is not measured alone
       yet.
   * - R9
     - moderate
     - With ref stopped high, dn rails Cs during the eight div cycles before
       hold, and the open switches then leak the railed Cs into Cz at 125 °C.
     - hold also shorts Cs to the common mode. The loop filter does so
       through a transmission gate on each sampling capacitor.
     - Not covered yet. The drift bench is pending.
   * - R10
     - moderate
     - Block measurements, the loop, a 10 µs drift run and the faults come to
       about 200 CPU minutes.
     - The drift bench holds the filter alone for 10 µs. The loop bench has
       90 minutes.
     - CI time recorded in the README: 24 minutes of wall time and 56
       CPU-minutes on 8 cores. The whole transistor loop takes over 30
       minutes a corner, so the loop bench uses the split of a settling run
       with a fitted ring and ten transistor cycles.
   * - S1
     - serious
     - With resistor degeneration on a compensated ring current, kv is nearly
       constant, so a pump on the beta multiplier makes the loop gain follow
       1/(µ·R²). That spreads 0.5 to 1.9 times, about 0.9 to 3.4 MHz, and
       the sign-off corners, which pair hot with high R, hide it.
     - ib_pump comes from the same compensated current as ib_vco, so the
       gain follows 1/(R·Cs) again.
     - bias_tb.sp at the crossings (make crossings, schematic). ib_pump is
       0.250 of ib_vco at slow and cold, at fast and hot with 1.71 V, and at
       tt with high and with low resistors, and ib_vco spans 17.5 to
       23.6 µA against 20.0 µA at tt. The model's bandwidth and margin rows
       at those crossings wait for the model.
   * - S2
     - serious
     - When the reference returns after a stop, a loop released from its
       drifted control voltage, 10 % high, runs to the top of its range while
       locked and trusted read high.
     - ref_lost latches and trusted stays low. When ref returns, the output
       stays on ref, the filter is preset before hold drops, and the band
       search and release from -0.5 V run again. trusted returns only after
       relock.
     - Not covered yet. The logic is not built. The rule stands in the
       logic's description in the datasheet, and the case is on the pending
       list.
