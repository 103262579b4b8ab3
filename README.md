# Planq

Planq is a fractional-N clock generator for a SKY130 1.8 V system on chip. It
multiplies a 50 MHz crystal reference to 600 to 1000 MHz. A 90° phase-shift-lock
detector steers a charge pump onto a sampling capacitor while the reference is
high, and the charge moves into an active switched-capacitor filter while it is
low, so a 2 MHz loop needs tens of picofarads instead of hundreds. The filter
drives a three-stage current-starved ring with a 3-bit capacitor band, and a
multi-modulus divider from 11 to 22, steered by a dithered second-order MASH,
closes the loop. Every analog block is a hand-written SPICE subcircuit on
nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The logic is SystemVerilog.

```
 ref ─┬──────────────────────────────────────────────────────────────┐
      │  ┌──────────┐ up,dn ┌──────────────────┐ vcp,vcn ┌─────┐ ck ┌─▼───┐ clk ┌────────┐
      └─►│ detector ├──────►│ loopfilter       ├────────►│ vco ├───►│ mux ├────►│ outbuf ├─► clkout
         └────▲─────┘       │ pump, phases,    │         └──┬──┘    └──▲──┘     └────────┘
              │ div         │ op amp, cmfb,    │    band[2:0]│ ck       │ sel, rst_n
              │             │ SC network       │            ▼          │
              │             └──▲───────────────┘       ┌─────────┐     │
              │                │ preset, hold, icp     │ divider │     │
              └────────────────┼───────────────────────┤  11-22  │     │
                               │                       └────▲────┘     │
                          ┌────┴────────────────────────────┴──────────┴──┐
                          │ logic: MASH (built), sequencer, monitor,       │
                          │ lock detect, loss of reference, registers      │
                          └────────────────────────────────────────────────┘
     bias: ib_pump and ib_vco from one temperature-compensated current, ib_amp from a beta multiplier
```

## Results

Every figure below comes from ngspice on the schematics, with junction areas and
estimated wire loads. No block is drawn yet and the loop model is not built, so
no figure is extracted or from the model. Each names the run that made it: a
bench of `signoff/planq.toml` run by `signoff sim` (the make target in brackets),
or a plain deck in `benches/`. The runs were made on 2026-12-20 on an 8-core
machine carrying up to eight such runs at once.

### Rows of the specification

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| lock_typical, lock: error from 90° after settling | ≤ 15° | 1.71° | 2.73° | 1.18° | loop, settling run | met |
| lock_frequency: frequency error after settling | ≤ 100 ppm | 22 ppm | 0.4 ppm | 0.05 ppm | loop, settling run | met |
| power, in lock at 800 MHz into 200 fF | ≤ 14 mW | 4.66 mW | 4.47 mW | 5.15 mW | loop, ten transistor cycles | met (held at tt) |
| range_low, range_high: band ends | ≤ 600, ≥ 1000 MHz | 414, 1531 | 356, 1319 | 502, 1858 | ring_tuning (tt), ring_ends (ss, ff) | pending, no vco row yet |
| band_overlap | ≥ 20 % | 51 % | | | ring_tuning | pending, no vco row yet |
| mux_min_pulse: shortest clkout pulse while switching | ≥ 400 ps | 493 ps | | | mux_tb.sp | pending, no mux row yet |
| jitter_integer, bandwidth_min, bandwidth_max, phase_margin, frac_spur, band_select, model_agreement | | | | | | pending, the loop model is not built |
| ref_spur, ref_spur_mismatch | ≤ −32 dBc | | | | | pending, no spur bench and no drawn filter |
| holdover_drift | ≤ 0.5 % | | | | | pending, no drift bench |
| logic_bench, logic_reset, slack_slow, slack_fast, route_drc, route_antenna | | | | | | pending, the logic beyond the MASH is not built |

The ss corner is 1.71 V and 125 °C with high resistors and capacitors, and ff is
1.89 V and −40 °C with low ones. The ring_tuning and ring_ends runs use the
compensated bias of the loop and load the ring with the divider and the
multiplexer. The mux_tb.sp figure is at tt only.

![Ring tuning at tt](doc/plots/tuning_tt.png) ![Loop settling at tt](doc/plots/lock_tt.png)

The plots are drawn by doc/plots/make_plots.py from the ring_tuning run and the
loop bench's settling run at tt.

### Closed-loop runs

The settling run is the loop bench of CI. The whole transistor loop takes over
30 minutes a corner here, so CI uses the split that the specification allows.
The settling run keeps the bias, the detector and the loop filter on transistors
and replaces the ring and divider by a phase integrator fitted to the ring's own
runs at that corner (band centre and vd = ±0.25 V). It starts 40° late and
settles for 3 µs, and the lock figures come from its last 32 cycles. Ten
reference cycles of the whole transistor loop follow, started from the settled
control voltage with the divided edge 15° late. They must show every divided
period counting the MASH's modulus, a first transfer that raises vd and a lag
that falls, or the bench fails. Power is read from those ten cycles.

| Run | Corner | Word | Lock error | Frequency error | Power | Settled | Run time |
|---|---|---|---|---|---|---|---|
| loop, settling run and ten cycles | tt | 16 | 1.71° | 22 ppm | 4.66 mW | yes | 21 min |
| loop, settling run and ten cycles | ss | 16 | 2.73° | 0.4 ppm | 4.47 mW | yes | 21 min |
| loop, settling run and ten cycles | ff | 16 | 1.18° | 0.05 ppm | 5.15 mW | yes | 28 min |
| loop_whole, 1 µs (`make whole`) | tt | 16 | 2.14° | 68 ppm | 4.70 mW | yes | 41 min |
| whole loop, 1 µs (`make corners`) | ss | 16 | 4.48° | 278 ppm | 4.50 mW | no | 39 min |
| whole loop, 1 µs (`make corners`) | ff | 16 | 0.34° | 74 ppm | 5.18 mW | yes | 66 min |
| loop_frac, 1 µs (`make frac`) | tt | 16.25 | 2.36° | 61 ppm | 4.74 mW | no | 41 min |

In the ten transistor cycles the first transfer raised vd by 32 mV (tt), 23 mV
(ss) and 62 mV (ff), the lag fell by 18°, 8° and 31°, and every divided period
counted 16 ring cycles. The run times include the ring runs that find the band
(about 4 minutes), and the settling run takes 11 to 14 minutes of each.

Two more whole-loop runs at tt show why the loop must be released from the
bottom of the control range. Released from vd = −0.5 V (`make bottom`), the
loop slipped 8 cycles, the last at 1.5 µs, and settled to a lock error of
1.65° and 7 ppm after 4.6 µs, in 106 minutes. Started 8 % fast at vd = +0.20 V
(`make fast`), it ran away to vd = +0.60 V and 983 MHz, the top of the band,
as the detector's pull-in from below predicts.

The whole-loop runs settle for only 1 µs, which leaves the slow tail of the
filter's zero in the window, so their frequency error is a drift of the lag
rather than an offset. In the fractional run the lag spreads by 10.5° rms from
cycle to cycle with the MASH sequence, and all 29 divided periods of the window
counted the modulus that the MASH's reference model gives. A first whole-loop
run at ff was stopped by a 60-minute limit, and the one in the table had 120.
The ss and
fractional whole-loop runs were made before the bench added its 1 TΩ node
shunt. A settling run of 1 µs at tt, in the window of the whole loop's run,
gave a lag of 87.30° and 86 ppm against the whole loop's 87.86° and 68 ppm.

## Using it

You need the `signoff` command, ngspice 45, Icarus Verilog 13 and Python 3.11
with the packages in requirements.txt. `signoff` is the project's sign-off. Only
a run that ends SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the loop bench at tt and prints its figures |
| `make test` | exactly what CI runs: the unit tests, then `signoff run` on every configuration in signoff/ |
| `make whole` | the whole transistor loop at tt, about 40 minutes |
| `make corners` | the whole transistor loop at ss and ff |
| `make frac` | the whole transistor loop at word 16.25 |
| `make bottom`, `make fast` | the whole loop released from vd = −0.5 V, and started 8 % fast |
| `make ring-ends`, `make tuning` | band ends at ss and ff, and every band at five control voltages at tt |
| `make mux-powerup` | the multiplexer from power-up with the ring stopped |
| `make crossings DECK=benches/bias_tb.sp` | a block bench at slow and cold, fast and hot at 1.71 V, and tt with high and low passives |

Runs leave their decks, logs and figures in build/signoff/. Nothing in build/ is
committed.

## Continuous integration

`bash .ci/run` installs the Python packages, runs `make test` and prints
signoff/pending. On a clean clone with an empty HOME, on 8 cores, CI took 24
minutes of wall time and 56 CPU-minutes, and `signoff run` ended SIGNOFF OPEN.
The loop bench took 16 (tt), 16 (ss) and 23 (ff) minutes of its 90. An earlier
clean-clone run of the same benches, with two other simulations beside it, took
27 minutes and 66 CPU-minutes. A machine with 2 cores would need about 30 to 35
minutes, by that CPU time.

## Files

| Folder | Contents |
|---|---|
| cells/ | one analog block a file, and planq_core, which joins them |
| benches/ | ngspice decks, the loop bench and its measurements |
| rtl/, tb/ | the MASH and its co-simulation wrapper |
| model/ | the MASH's Python reference model |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | unit tests of the measurements and the MASH |
| doc/ | datasheet, design review, design failures |
