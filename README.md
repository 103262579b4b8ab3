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

The loop filter is drawn, and every bench that holds it simulates its
extracted netlist (capacitance only, from Magic, as `signoff` hands it over).
The other blocks are schematics with junction areas and estimated wire loads.
Model figures come from the loop model in z with its parameters measured by
ngspice on those netlists at the same corner. The Source column says which
netlist each figure stands on. Each figure names the bench of
`signoff/planq.toml` or `signoff/loopfilter.toml` that made it, in the CI run
on a clean clone of commit e319aa4 on 8 cores on 2026-12-24, unless it says
otherwise. The ring and the other blocks are schematics there,
the loop filter is extracted. The datasheet's Performance section holds the
same rows in a table written from that run. Random jitter and phase noise are estimates from
simulated sensitivities and device noise.

### Rows of the specification

| Row | Limit | tt | ss | ff | Bench, source | Status |
|---|---|---|---|---|---|---|
| range_low: lowest band's bottom, −40 and 125 °C | ≤ 600 MHz | 423.3 | 324.1 | 557.1 | vco, schematic | met |
| range_high: highest band's top, −40 and 125 °C | ≥ 1000 MHz | 1387.8 | 1040.8 | 1944.0 | vco, schematic | met |
| band_overlap, −40 and 125 °C | ≥ 20 % | 22.56 | 23.60 | 25.01 | vco, schematic, band ends read settled | met |
| jitter_integer, 800 MHz | ≤ 12 ps | 11.57 | 13.58 | 10.29 | model (estimate), every device's noise, extracted filter | pending |
| power, locked at 800 MHz | ≤ 14 mW | 6.86 | (6.53) | (7.60) | loop, ten lock cycles of the whole transistor loop, extracted filter | met (row held at tt) |
| bandwidth_min over every word | ≥ 1 MHz | 1.008 | 0.642 | 1.702 | model, every band's curve, words in 1/64 steps, extracted filter | pending |
| bandwidth_max over every word | ≤ 3 MHz | 1.568 | 1.130 | 2.293 | model, as above | met |
| phase_margin over every word | ≥ 45° | 66.2 | 58.8 | 69.9 | model, as above | met |
| ref_spur | ≤ −32 dBc | −41.03 | −38.39 | −43.76 | spur, ring's own phase, extracted filter | met |
| ref_spur_mismatch, ten samples at tt | ≤ −32 dBc | −36.07 (worst; −43.25 to −36.07) | | | spur, extracted filter through the ring's gains | met |
| loop_spur (project row) | ≤ −32 dBc | −38.69 | −39.50 | −43.25 | loop, ring's edges in the ten lock cycles | met |
| frac_spur, 800 to 850 MHz | ≤ −30 dBc | −37.31 | −39.96 | −31.07 | model, extracted filter | met |
| holdover_drift, 125 °C | ≤ 0.5 % | 0.189 | 0.079 | 0.149 | drift, transistor ring on the extracted filter's outputs | met |
| mux_min_pulse | ≥ 400 ps | 493 | 474 | 486 | mux, schematic | met |
| band_select: words missed | 0 | 0 | 0 | 0 | model, extracted filter | met |
| band_search_range (project row): words held but not kept by the search, −40 and 125 °C | 0 | 0 | 0 | 0 | vco, the sequencer's search on the schematic ring's frequencies | met |
| model_agreement: phase step | ≤ 20 % | 2.87 | 1.93 | 3.36 | loop, model against the transistor step response | met |
| lock_typical, lock: error from 90° | ≤ 15° | 7.23 | 5.66 | 6.92 | loop, ten lock cycles | met |
| lock_frequency | ≤ 100 ppm | 38.0 | 19.8 | 34.2 | loop, ten lock cycles | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic, RTL around the model | met |
| jitter_fractional (stretch) | ≤ 45 ps | 65.1 | 48.3 | 97.1 | model (estimate), extracted filter | unmet, gates nothing |
| slack_slow: worst setup or hold, slow Liberty corner | ≥ 0 ns | +0.432 | | | flow, routed logic | met |
| slack_fast: worst setup or hold, fast Liberty corner | ≥ 0 ns | +0.097 | | | flow, routed logic | met |
| route_drc, route_antenna | 0 | 0, 0 | | | flow, routed logic | met |
| area (stretch) | recorded | 0.918 mm² | | | area: drawn filter, logic floorplan, other blocks estimated | recorded, gates nothing |
| transfer_settling (the filter's own row) | ≤ 0.1 % | 0.626 | 0.881 | 0.482 | loopfilter settling bench, extracted | pending |
| transfer_left, its cold rows (the filter's own) | ≤ 1 % | 0.107; 0.112 at −40 °C, 1.71 V | 0.161; 0.175 at −40 °C, 1.71 V | 0.098 | loopfilter settling bench, extracted | met |
| loopfilter.area_um2 | | 247 565 µm² | | | signoff/loopfilter.toml, drawn | recorded |

The vco figures are the worst of −40 and 125 °C at each corner. The ss corner is
1.71 V and 125 °C with high resistors and capacitors, and ff is 1.89 V and
−40 °C with low ones. Power in parentheses at ss and ff comes from the loop
bench's log, since the specification states the row at the typical corner
only. The project's own rows hold the loop gain at the crossings: at ff with
125 °C and 1.71 V (hot with low R) the model gives 1.388 to 2.13 MHz and
69.2° on the extracted filter, and at ss with −40 °C and 1.71 V (cold with
high R) it gives 0.724 to 1.45 MHz with a margin of 61.2°, both over every
band's own curve and every word in 1/64 steps. The least bandwidth there misses
the specification's 1 MHz and stands in signoff/pending (row
bandwidth_min_cold_high_r). The filter's own rows transfer_left_slow_cold and
transfer_left_typical_cold hold the charge that one transfer leaves on Cs at
−40 °C and 1.71 V, at ss and at tt. The divider counts 11 and then 22 with band 7
at the highest control voltage that the loop filter holds, at every corner and
temperature (row divider_top_band) and at ff with 125 °C and 1.71 V (row
divider_top_band_hot_low_supply). In `signoff sim` runs outside CI on the
commit that added that row, the filter held vd at 1.59 to 1.81 V, with its
outputs within 14 mV of ground and 0.06 to 0.11 V under the supply, and band 7
ran there 3.0 to 5.6 % above its end at +0.5 V, up to 2050 MHz at ff and
−40 °C. In the CI run named above it miscounted no cycle at any of the seven
conditions. The vco bench also reads every band at vd = 0 and runs the
sequencer's search on those counts for every word from 12 to 20 in 1/64 steps,
with the picked band's bottom count at −0.5 V (row band_search_range). The
filter's bottom preset lies at −0.465 to −0.521 V at the sign-off corners
(model bench, CI run named above, extracted filter) and at −0.505 V at ff,
125 °C and 1.89 V (the model bench's plant run there, outside CI), where band
0's bottom then lies 1.3 MHz above its reading at −0.5 V. Run at every
crossing of tt, ss and ff with 1.71, 1.8 and 1.89 V and −40, 27 and 125 °C
(`make vco-crossings`, outside CI on commit e319aa4, schematic ring),
it keeps a band that holds every word at each of the 27, and a band's mid
count stepped up by its distance from the bottom count lies 2.1 to 7.3 % over
its top. Those runs also show bands 6 and 7 overlapping by less than 20 % at
high supply and heat off the sign-off corners, down to 11.50 % at ss, 125 °C
and 1.89 V, above 1100 MHz, which stands in signoff/pending. Every
block's operating point passes the model check at every corner (row
model_bins). Outside CI, bias_tb.sp, detector_tb.sp and
divider_tb.sp pass at slow and cold, at fast and hot with 1.71 V, and at tt with
high and with low passives (make crossings). The mux bench has not been run at
the crossings.

![Ring tuning at tt, ss and ff](doc/plots/tuning.png)
![Lock at tt](doc/plots/lock_tt.png) ![Output phase noise by source at tt](doc/plots/phase_noise_out_tt.png)
![Ring phase noise by source at tt](doc/plots/phase_noise_tt.png)

doc/plots/make_plots.py draws the tuning curves from ring_tuning runs at tt,
ss and ff on the current ring (`signoff sim`, run outside CI), and the lock
stage's cycles and the output phase noise by source from the loop and model
benches at tt in the CI run named above (with --no-tuning, since that run
left the ring as it was). doc/plots/plot_phase_noise.py draws the ring's own
phase noise from the ring_noise run at tt.

### Schematic against extracted filter

The loop filter's switched network sits at vin, 0.15 of the supply, on single
nmos switches, so its transfer completes at every corner and at -40 °C with
1.71 V. The op amp has a pmos input pair for that level and its outputs sit at
vcm, 0.56 of the supply. The settling bench (benches/loopfilter_tb.sp) starts
the filter from preset 01, pumps one cycle with 5 ns of net up and reads the
share of Cs's voltage left at the phase's end and the error of vd against its
final value. The schematic column comes from runs of the deck outside CI on the
commit that set Cp to 1.2 pF. The drawn column comes from the CI run named
above, but for its last row, each with the bias cell's own currents.

| Condition | Left on Cs, schematic | Left on Cs, drawn | Settling error, schematic | Settling error, drawn |
|---|---|---|---|---|
| tt, 27 °C, 1.8 V | 0.041 % | 0.107 % | 0.0008 % | 0.626 % |
| ss, 125 °C, 1.71 V | 0.054 % | 0.161 % | 0.0046 % | 0.881 % |
| ff, −40 °C, 1.89 V | 0.039 % | 0.098 % | 0.0023 % | 0.482 % |
| ss, −40 °C, 1.71 V | 0.038 % | 0.175 % | 0.0009 % | 0.769 % |
| tt, −40 °C, 1.71 V | 0.033 % | 0.112 % | 0.0096 % | 0.546 % |
| ff, 125 °C, 1.71 V | | 0.113 % | | 0.447 % |

The last row is a `signoff sim signoff/loopfilter.toml settling --corner ff`
run at 125 °C and 1.71 V outside CI, on the filter drawn at commit 7a8ff6b,
with the bias cell's own currents there (5.73 µA pump, 17.9 µA op amp and
22.9 µA ring, from benches/bias_tb.sp run by `make crossings` at ff_hot); the
schematic was not run there, and no row of the project holds that crossing, so
its settling error stands in signoff/pending as transfer_fast_hot.

On the schematic the transfer also settles within 0.04 % at every crossing of
−40, 27 and 125 °C with 1.71, 1.8 and 1.89 V on tt, ss and ff. The drawn filter
misses the 0.1 % of transfer_settling, which stays pending: its phase
generator opens the transfer about 1.5 ns after the reference falls, and in
the next sampling phase vd moves by 6.1 to 7.2 % of the step, so the value read
at the transfer's end is not yet vd's last. Before the quiet nets were shielded the
steering lines and s2 also reached one side of Cs more than the other (s2
16 fF into pp against 1 fF into pn).

### Loop filter layout

The loop filter is the one drawn block. `make layout` runs layout/loopfilter.tcl
in Magic, which places the kit's generated devices (nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po) at coordinates chosen in the script and writes
build/gds/loopfilter.gds. Each band holds a row of nmos, a routing channel and a
row of pmos in a well. Fingers are joined by metal2 bars, every terminal rises
on a metal3 stub to a metal4 track in the channel, and nets that leave their
band run on metal2 risers at the side nearer their devices. Nmos stubs sit on a
1.4 µm grid and pmos stubs halfway between, so the two rows' stubs never meet.
The capacitor rows bring both plates up on metal4 to metal3 tracks.

From the bottom the bands are the two ladders, the phase generator, the control
logic, the pump, the switches, the op amp inside its guard rings, and the
capacitors. The op amp's input devices are split into twenty-four pieces in
common centroid between the two halves of the tail, with dummies at the row's
ends, and its cascodes and top sources are interleaved. The pump's sink and replica units are
interleaved between dummies and its source mirror is laid out ABBA. The two
sides of the switched-capacitor network are mirrored about the common-mode
feedback's switches, and Cs stands beside Cr in a capacitor row mirrored about
its middle. The switches and that capacitor row are centred on the op amp's
band. Every port is labelled on metal2 at the top edge.

The quiet nets run between grounded shields: a metal track beside each of
their tracks in every channel, shared where two quiet nets lie side by side,
and a metal2 riser on each side of their risers, tied to the nearest vss riser.
They are the virtual grounds vgp and vgn, Cs's plates pp and pn, and the
common-mode feedback's high-impedance cmc and refresh plates with its
references vbp, vcm and vin. Their risers come first, next to the blocks, with
the p side of the network on the left edge and the n side on the right, so the
two sides run mirrored lengths. In the filter extracted at commit 7a8ff6b (the
netlist that `signoff sim` handed the settling bench) the virtual grounds carry
257.6 and 268.7 fF, of which every clock, steering line and Cs plate together
give 2.5 and 4.5 fF. The largest couplings left from a clock into a
high-impedance node are s1 into xp, Cz's plate, 18.4 fF (0.9 fF into xn),
hold's inverse into vcp, 4.0 fF, and phi1 into cmc, 2.9 fF.

| Figure | Value | Source |
|---|---|---|
| Size, area | 482.5 × 513.0 µm, 247 565 µm² (loopfilter.area_um2) | signoff/loopfilter.toml |
| DRC | clean in KLayout's deck and Magic's full rules | signoff/loopfilter.toml |
| LVS | 250 devices and 15 ports match | signoff/loopfilter.toml |
| Extracted wiring | 11.90 pF, capacitance only | signoff/loopfilter.toml |
| fault_layout, the op amp's reference diode without its gate via | caught by LVS | signoff/loopfilter.toml |

Magic's extraction also counts the metal4 over metal3 inside each MIM
capacitor as wiring (its deck's 84 aF/µm² overlap), about 1.3 pF beside each
side's 27 pF Cz and 50 fF beside each Cp. The model bench's filter fit sees it
as part of Cz and Cp. Cz's bottom plate on each output also loads the op amp
with about 0.3 pF to ground, which the 60-unit tail (750 µA at tt) drives.

![Loop filter layout](doc/plots/layout_loopfilter.png)

The plot is drawn by doc/plots/plot_layout.py from build/gds/loopfilter.gds,
with the kit's KLayout layer colours (run it with $PYTHON_EXE after `make
layout`).

### Model bench

The model bench (`make model`) measures every band at vd = −0.5, 0, +0.25
and +0.5 V on the settled ring deck, the filter's noise and presets, the pump,
and the detector's charge against lag with the filter's response, and runs the
loop model in z on them. It first runs band 7 at vd = 0 in the deck's own
window, then every other band at vd = 0, and then every band's other three
points. Each of these runs in a window predicted from the points before it,
with ten periods after 8 ns at the prediction less 12 % and 40 steps a period at
the prediction plus 12 %. A point outside its prediction runs again in a window
taken from its own edges. The words run from 12 to 20 in
steps of 1/64, 513 in all, so the fractional words are included. For each word
the model takes the band that the sequencer picks from each band's mean count
at vd = 0 (with the recount of two bands that lie within a count), and the lock
point and Kvco from that band's own curve. The bench prints the least and
greatest crossover (bw_min_mhz, bw_max_mhz), the least phase margin
(pm_min_deg) and the least and greatest closed-loop −3 dB bandwidth
(bw3db_min_mhz, bw3db_max_mhz), where |L/(1 + L)| falls 3 dB below its value at
100 Hz. Each comes with the word, band and vd that set it, and words.txt in the
run folder holds every word. band_select counts the words of the same grid
whose band misses its target inside ±0.5 V. The ring's noise runs, kicked and
free, take a 20 ps step.

The rows at the crossings need only bandwidth and margin, so they stand on the
model_gain bench (`--gain`, `make model-crossings`). It runs every band at
vd = 0 but only the bands that the search picks for some word at the other
three points, takes the filter's common mode from its operating point in place
of the noise run, and runs the charge at 200 ps. fault_model_row is aimed at
its row bandwidth_max_hot_low_r.

The model_check bench (`make model-check`) holds these coarsenings against finer
runs at tt. Against the deck's own windows (about 100 steps a period), the
predicted windows moved every point by 0.19 % at most, the Kvco at each word's
lock point by 0.36 % and the bandwidth extremes by 0.4 %, and 6 of the 513 words
took the neighbouring band. With the four points as well, the bench's curves
moved the Kvco by 0.65 % and the extremes by 0.3 %. Dropping vd = −0.25 V from
five points moved the Kvco by 0.64 % at most, where dropping +0.25 V as well
moved it by 2.24 %. Against a 25 ps step, 50 ps moved Icp, Cs, Cz and Cp by
0.13 % at most and the bandwidth extremes by 0.1 %, 100 ps by 0.69 % and 0.7 %,
and 200 ps by 1.7 % and 2.6 %. The least bandwidth at tt lies only 0.8 % over
its 1 MHz, and 100 ps raised it by 0.7 %, so the model bench keeps 50 ps. The
gain bench's rows lie 13 % or more inside their limits and take 200 ps. The
ring noise runs gave 11.23 ps of integer jitter at 20 ps as at 10 ps.

The model bench's earlier runs, with its CPU before and after its ring and
charge runs were cut, are in doc/failures.rst. On the filter drawn now (CI on
4e872ce) the integer jitter at ss is 13.58 ps and the least bandwidth there
0.642 MHz at word 20, band 6, both missing the specification, because the
tuning slope falls by about 1.6 times over the control range and that word
locks high in band 6. No loop-gain calibration is built, and the model runs
without one.

### Ring range bench

The vco bench (`make vco`) measures both ends of every band on the settled ring
deck, pumps the loop filter to its highest vd, and counts 11 and then 22 with
band 7 there on the real divider, mux and buffer. The sweep first runs the
range's two ends, band 0 at −0.5 V and band 7 at +0.5 V, in windows wide
enough for every corner. Each other band end then takes its window and step
from the end of its own side and a fixed share of it, with 40 steps a period
of its own frequency. A point outside its window runs once more with a window
from its edges. The table gives `signoff sim` runs at the seven conditions
that CI runs, one at a time, before and after this sweep, on a machine that
ran five other simulations beside them. That load moved the divider run alone
from 24 to 62 CPU-s.

| Run | fmin, fmax (MHz) | Overlap (%) | Sweep, filter top, divider (CPU-s) | Bench (CPU-s) |
|---|---|---|---|---|
| tt, −40 °C | 346.32, 1387.84 (346.44, 1388.27 before) | 38.53 (38.49) | 27, 13, 30 (54, 15, 40) | 70 (110) |
| tt, 125 °C | 423.32, 1615.29 (423.58, 1616.43) | 22.56 (22.48) | 30, 10, 32 (37, 8, 24) | 73 (69) |
| ss, −40 °C | 239.39, 1040.81 (239.41, 1040.86) | 48.26 (48.20) | 22, 10, 31 (97, 10, 24) | 64 (131) |
| ss, 125 °C | 324.14, 1236.79 (324.25, 1237.25) | 23.60 (23.53) | 21, 8, 36 (55, 9, 24) | 65 (89) |
| ff, −40 °C | 485.93, 1944.04 (486.38, 1945.77) | 35.56 (35.58) | 29, 21, 62 (54, 23, 53) | 112 (131) |
| ff, 125 °C | 557.11, 2103.50 (557.65, 2105.87) | 25.01 (24.92) | 26, 16, 27 (49, 10, 27) | 69 (86) |
| ff, 125 °C, 1.71 V | 535.74, 1873.37 (536.25, 1874.99) | 31.54 (31.64) | 23, 13, 27 (46, 11, 27) | 63 (85) |

The seven runs took 516 CPU-s against 701 before. The divider counted no
cycle wrong in any run, and the filter's top and the ring's frequency there
did not move. The sweep no longer reruns points at ss, where the old floor
frequencies lay above the ring. The divider run and the filter top are
unchanged and now take most of the bench. The bench then reads every band at vd = 0 in a
window set by the band's two ends, for the row band_search_range, which adds
about 8 CPU-s a run: the seven runs took 308 CPU-s in the CI run named above.

### Loop bench

The whole transistor loop takes over two hours to pull in and settle from the
bottom preset here, so the loop bench uses the split that the specification
allows: a settling run with a behavioural oscillator and divider, then the whole
transistor loop (cells/planq_core.sp, the MASH in co-simulation, 40 ps steps,
30 ps at ff) started at the lock point. Each figure's line in the bench's log names the run
that made it.

The bench first measures what the split needs, once each: the filter's
operating points, the side capacitors, the charge response of the detector and
filter for the loop model (100 ps steps), the band nearest 800 MHz at vd = 0 by
bisection, and that band at vd = ±0.25 and ±0.5 V, with both control lines
about the filter's own common mode. vd under preset 10 at the filter's
operating point must lie within 0.08 V of −0.5 V.

The settling run keeps the bias, the detector and the loop filter on
transistors and replaces the ring and divider by a phase integrator fitted to
that band. It starts at the fitted lock point with the first divided edge 15°
late, and runs in chunks of ten reference cycles, each from the filter's
storage nodes at the last one's end, until the lag drifts by no more than 0.2°
over the last eight cycles. It fails after 100 cycles.

The transistor ring does not run where the fitted oscillator does. Closed, it
runs 0.5 to 0.7 % slower than the fit at the settled vd in its first cycle,
because the reference switches the filter again and the filter's cycle-mean
common mode falls 40 to 70 mV below the open run's. So the whole loop runs in
stages. The open stage starts the ring and divider from the settled filter
with the reference held off, until a divided period holds the word (40 ns, or
70 when it holds none: the divider's first periods count 8 and 24 at ss), and
ngspice writes every node at every time point into a binary raw file. Three
probes and then the lock stage each start from the nodes at the time point
that lies ahead of the last regular divided edge by the settled lag, the
reference's delay, 3 ns and a margin of 0.5 ns, so that each stage meets its
reference about 3.5 ns in (from the open stage's end they waited 8 ns at tt
and 19 ns at ff), with the filter's storage
nodes from the settling run's end and its other nodes from their own operating
point, and with the filter's outputs moved apart by a correction. Each places
its reference so that the next divided edge comes at the settled lag, with the
reference's own delay to its crossing measured in the first probe. A stage's
first divided edge still lands 0.6 to 1° after the lag it was placed for, so
each stage after the first is placed by the misses before it. The first two
probes run three reference cycles each. Within a probe the loop itself moves vd
by up to 10 mV (ff), so a cycle's frequency belongs to that cycle's mean vd
rather than to the probe's correction: a line through the frequency and mean
vd of every cycle after the first, of every probe so far, with its slope held
within half to twice the fitted Kvco, gives the ring's gain and the vd at
800 MHz. A probe's first-cycle mean vd sits at its correction plus an offset
that the probes share (within 0.4 mV at tt), and that offset turns the vd at
800 MHz into the next probe's correction. After a stage's start the filter's
cycle-mean common mode falls by another 3.5 to 5 mV over six cycles, and at ff
the ring then runs about 100 ppm faster at the same vd. So the third probe runs
ten cycles, and its mean frequency from its sixth cycle on, over the line's
gain, moves its correction to the lock stage's. The lock stage then runs six
reference cycles that let the common mode settle, ten lock cycles and four more
with the reference 15° earlier.

Moving the outputs alone is what the filter holds. In a run by hand from the
end of a probe at tt, a shift of +10 mV on the outputs kept 9.4 mV
after the first transfer against an unshifted run, while the same shift with
Cz's other plate moved along was gone after one transfer.

The bench fails when the ten cycles' lag drifts by more than 1° or a cycle has
no divided edge. They give the lock error (the mean lag's distance from 90°),
the frequency error from the ring's rising edges (a line fitted beside the 50 MHz
tone and its second harmonic), the reference spur by the spur bench's measure
(measure.phase_tones on the ring's rising edges, spur_dbc at 50 MHz and
spur_h2_dbc at 100 MHz) and power. The step's response is the lag of the four
cycles after it less the mean of the last five lock cycles. It must show a
first transfer that raises vd and a lag that falls, and every divided period
must count the MASH's modulus, or the bench fails. The model runs the same step
from its own lock point for the model_agreement row.

Each corner below comes from the CI run on commit 4e872ce, schematic blocks
with the extracted filter. "Drift" is the lag's change across the ten lock
cycles, the frequency offset is theirs, and the probes' offsets are those of
their last cycles before the correction that follows them:

| Corner | Settling run | Probes | vd correction | Mean lag, drift | Lock error | Frequency offset | Spur, 100 MHz | Power | Step error | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60 cycles, 97.37° | −3201, −285, −23 ppm | +13.44 mV | 97.23°, −0.15° | 7.23° | +38.0 ppm | −38.69, −62.1 dBc | 6.86 mW | 2.87 % | 562 s |
| ss | 70 cycles, 95.54° | −3069, −1062, −93 ppm | +15.01 mV | 95.66°, −0.03° | 5.66° | +19.8 ppm | −39.50, −57.6 dBc | 6.53 mW | 1.93 % | 521 s |
| ff | 60 cycles, 96.93° | −1544, −757, +55 ppm | +6.94 mV | 96.92°, −0.09° | 6.92° | +34.2 ppm | −43.25, −59.1 dBc | 7.60 mW | 3.36 % | 1212 s |

The earlier layouts of the bench and their figures are in doc/failures.rst.

The settling run's power is that of the bias, detector and filter alone. The
loop bench's spur at tt, −38.69 dBc, lies 2.34 dB from the spur bench's ring
(−41.03 dBc).

Of the loop bench's CPU at tt, the lock stage takes about half (248 s in the
run above), the third probe 124 s, the first two and the open stage 89 s, and
the settling run, the charge run and the ring and filter runs the rest; every
stage of the whole loop spends about 27 s of it expanding the netlist before it
simulates.

The whole transistor loop stays as make targets on the same deck (make whole,
corners, frac, bottom, fast). `make bottom` releases the loop from preset 10
and lets it settle for 5 µs. At tt (`signoff sim signoff/planq.toml loop_bottom
--corner tt` on commit 18ef0a7, schematic ring with the extracted filter, 25 ps
steps, 7877 CPU-seconds) vd under the preset was −0.477 V, the loop slipped 12
cycles, the last 2.14 µs after the release, and its last 32 cycles drifted by
0.15° at a mean lag of 93.12° (a lock error of 3.12°), with the ring at
799.988 MHz (15.5 ppm slow), 5.72 mW and every divided period counting the
MASH's modulus. That run held the filter as drawn before its network moved to
0.15 of the supply; the settling run's lag at tt then, 93.09°, lay within
0.03° of it. On the filter drawn now the settling run's lag at tt is 97.37°,
and make bottom has not been run on it.

### Reference spur bench

The spur bench reads the reference spur from the ring's own phase, so every path
from the filter to the ring counts, the control lines' common mode included.
At each corner it finds the band and control voltage for 800 MHz. It runs
bands 4 and 5 at mid control in one deck and steps outward a band at a time
until two adjacent centres hold 800 MHz, which ends on the pair that the loop
bench's bisection ends on, then takes the nearer band's curve through −0.25, 0
and +0.25 V. It then runs the extracted pump and filter alone, loaded by a copy of
the ring's V-to-I input taken from the vco cell (its bias reference, tail
network with tail_bias, control pair, degeneration and control-line diodes, and
the gates of every stage's control devices). The divided clock is a bench
source through a driver, six cycles at 92° and five at 100° from the source,
about where the filter alone holds vd: 98.2 to 99.6° at the three corners and
93.9 to 101.4° over the mismatch samples in the CI run named below.

Each lag's drift is read from the differential voltage across the two
integrating capacitors Cz (vcp − xn less vcn − xp). Where the filter ramps
steadily it moves with vd, but it carries only the integrated charge, without
the network's alternating ringing or the slow settling of the x nodes that vd
shows for ten cycles and more after the start. A line and a decaying ringing
fitted to it need to leave out only the first cycle. Each lag's settled 50 and
100 MHz ripple comes from fits that take out the ringing and the common-mode
feedback's slower creep. The first lag's four cycles cannot tell the creep's
ratio from its end value, so its fits take the second lag's ratios. The output
common mode handed to the sine bench is the mean over the second lag's four
settled cycles. The lock
lag is where the line through the two drifts crosses zero, and the complex
ripple is carried to it by linear interpolation. So is the difference between
the two sides of every storage node of the filter, while each pair's common
mode and the nodes without a pair come from the second lag, whose state is the
later and more settled one.

A short sine bench runs the ring alone (the ring deck's devices in their own
order, so that a mismatch sample draws the same ring as the band search) at the
filter's output common mode, with a 20 ps step. Its control lines carry 10 mV
of differential or 40 mV of common-mode tone at 50 and 100 MHz through 1 kΩ,
and the ring's edges give its differential and common-mode gains as complex
frequency deviations per volt at the pins. A 40 mV common-mode step gives the
static gain beside them.

The filter and the ring then run together from that state with a 40 ps ring
step. The real ring's kicks on the control lines add 140 to 170 µV a cycle to
the drift that the copy of its input gives, so the first run starts below the
filter's lock lag by 150 µV a cycle through the filter's own slope. Further
runs follow only while vd drifts by more than 1° of lag through that slope,
each at the mean of the locks that the runs so far point to through it (five
runs at most), since the drift read from a few cycles scatters: over three
cycles by about 70 µV a cycle at ff. The last run's ring edges over five reference cycles after one
warm-up cycle, detrended, give
ref_spur_dbc and ref_spur_h2_dbc (measure.phase_tones). The filter's ripple
through the ring's gains gives spur_estimate_dbc, printed beside it with their
difference. A mismatch sample makes no coupled run, and its ref_spur_dbc is
that estimate. Its filter run hands on no state, so it ends at the second lag's
last quiet-phase sample, half a cycle earlier.

The runs below come from the CI run named above. The filter's common-mode
ripple at 50 MHz is 10.9 to 13.0 mV at the three corners, against about 60 mV
before the common-mode feedback's nodes were drawn between shields (design
failure notes, "Holdover: Cs and the clocks coupled into the filter's quiet
nodes"), and the estimate from the filter's ripple through the ring's gains
lies within 2.3 dB of the ring's own figure.

| Figure | tt | ss | ff | tt sample 6 (worst) | tt sample 7 |
|---|---|---|---|---|---|
| Ring's own spur at 50 MHz, 100 MHz | −41.03, −57.43 dBc | −38.39, −63.68 dBc | −43.76, −61.02 dBc | | |
| Estimate at 50 MHz, 100 MHz | −41.93, −58.00 dBc | −36.16, −57.47 dBc | −43.23, −61.16 dBc | −36.07, −39.15 dBc | −43.25, −55.26 dBc |
| Estimate's differential and common-mode parts at 50 MHz | −43.36, −38.61 dBc | −49.36, −35.23 dBc | −41.83, −38.22 dBc | −43.75, −34.41 dBc | −43.90, −38.70 dBc |
| Differential gain at 50 MHz, static from the tuning curve | 227 MHz/V at −9°, 233 | 170 MHz/V at −4°, 192 | 266 MHz/V at −10°, 272 | 302 MHz/V at −16°, 318 | 219 MHz/V at −8°, 232 |
| Common-mode gain at 50 MHz, static | 108 kHz/mV at +34°, 9.0 | 155 kHz/mV at +15°, 20.5 | 94 kHz/mV at +31°, −0.9 | 130 kHz/mV at +37° | 124 kHz/mV at +24° |
| Filter's common-mode ripple at 50 MHz | 10.9 mV | 11.2 mV | 13.0 mV | | |
| Filter's output common mode | 0.989 V | 0.874 V | 1.042 V | 1.114 V | 0.933 V |
| Lock lag at the source, filter alone and the coupled run's | 98.2°, 97.3° | 99.6°, 95.3° | 98.2°, 96.5° | 94.9° | 101.4° |
| Coupled runs, and vd's drift as lag | 2, −0.07° | 2, +0.77° | 1, −0.76° | | |
| Ring within a reference cycle, edge to edge | 788 to 796 MHz | 788 to 798 MHz | 784 to 791 MHz | | |
| CPU | 73 s | 63 s | 70 s | 29 s | 25 s |

The ring's common-mode gain at 50 MHz is 7.6 to 12 times its static gain at tt
and ss, and its static gain is nearly zero at ff: a common-mode step kicks its
tail bias through the tails' gate-drain capacitance, and the kick relaxes over
microseconds. The common-mode part of the estimate still sets the spur at every
corner. The earlier runs of the bench,
on the filter before its shields, are in doc/failures.rst ("Spur bench: runs
on the filter before its shields").

### Holdover drift bench

The drift bench (`make drift`, row holdover_drift at 125 °C) runs the bias, the
detector and the extracted loop filter on the reference at the lock point of
word 16, loaded by the ring's own control input (its bias reference, tails,
control pair and stage gates). The divided clock is a bench source a quarter
period after each reference edge. After eight reference cycles the reference
stops high in one copy of the circuit and low in the other, and hold rises
eight divided cycles later, the latest that the loss-of-reference logic raises
it. The filter is then held for 10 µs.

The output is read in windows of one reference period over the 10 µs, against
the last five cycles before the stop, from both outputs, vcp and vcn. From those
five cycles to three periods after hold the transistor ring runs on the recorded
outputs themselves, through the ring bench's 1 kΩ, from its operating point at
their means, and each window's frequency comes from its edges. Over the rest
the ring runs at the means of the windows where a straight-line map of
frequency on vd and common mode, vd or the common mode departs most, and at the
last window. A step of the outputs' common mode kicks the ring's tail bias,
which relaxes over microseconds, so these windows carry the difference between
the replay's last window and the ring run at that window's means. The row is
the largest departure of the two stops.

| Corner, 125 °C | Band, base vd, common mode | Stop high: vd, common mode after the stop | Stop high: worst replayed window | Stop low: vd, common mode | Stop low: worst | Row | CPU |
|---|---|---|---|---|---|---|---|
| tt | 4, −148.3 mV, 1.004 V | −2.8 to −1.1 mV, −13.7 to −4.3 mV | −0.189 % at 0.14 µs | −3.0 to −1.9 mV, +5.5 to +19.2 mV | +0.070 % (last window, carried) | 0.189 % | 93 s |
| ss | 5, +114.0 mV, 0.953 V | −0.9 to +0.2 mV, −10.2 to −2.3 mV | −0.079 % at 0 µs | −3.4 to −2.3 mV, +4.4 to +16.7 mV | +0.072 % (last window, carried) | 0.079 % | 110 s |
| ff | 1, +112.1 mV, 1.053 V | −0.9 to +1.6 mV, −14.2 to −2.7 mV | −0.100 % at 0.14 µs | −6.3 to −5.1 mV, +6.8 to +22.7 mV | −0.149 % at 0.16 µs | 0.149 % | 79 s |

The figures come from the CI run named above. Hold rises 0.16 µs after the
stop, so the worst windows fall just before it, where the pump has railed Cs.

`make drift-long` checks the read after the replay. It replays the recorded
outputs of the stop high into the transistor ring for the whole 10 µs at tt and
125 °C, and takes away the same ring's own drift on steady outputs at the
base's means, which comes from its slow static lines and tail bias moving from
their operating point to where the running ring holds them (+0.17 % over the
10 µs). Run outside CI on the filter of commit 7a8ff6b (the replay by `make
drift-long` there, the steady run by ngspice on the same deck with its outputs
held, as the target of commit 4e872ce runs both), it gives −0.189 % at 0.14 µs
as the bench does, and −0.079 % at 0.5 µs relaxing to −0.065 % at 9.5 µs,
where the bench read −0.058 % and −0.054 %: the bench's read after the replay
lies up to 0.02 % of the frequency on the small side. The replay of the stop
took 726 CPU-seconds.

## Using it

You need the `signoff` command, ngspice 45, Icarus Verilog 13, yosys, Magic 8.3 with the sky130A PDK under PDK_ROOT, and Python 3.11
with the packages in requirements.txt. `signoff` is the project's sign-off. Only
a run that ends SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the loop bench at tt and prints its figures |
| `make test` | exactly what CI runs: the unit tests, the loop filter's layout, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws the loop filter with Magic into build/gds/loopfilter.gds (layout/loopfilter.tcl) |
| `make model`, `make model-crossings` | the loop model at tt, ss and ff, and the loop gain bench at hot with low R and cold with high R |
| `make model-check` | the model bench's predicted ring windows, four points a band, charge steps and ring noise step against the deck's own windows, five points and finer steps, at tt |
| `make plant` | the logic bench's plant tables at tt and at ff, 125 °C and 1.89 V, written to tests/cases/plant_tt.json and plant_ff_hot.json |
| `make logic` | the logic bench around the plants, and the reset test |
| `make vco-crossings` | the vco bench at the 27 crossings of tt, ss and ff with 1.71, 1.8 and 1.89 V and −40, 27 and 125 °C, into build/crossings (`make -j7` runs them side by side, about 20 CPU-minutes) |
| `make vco`, `make mux`, `make drift` | range and overlap, the mux's shortest pulse, and holdover drift, at every corner |
| `make drift-long` | the ring on the stop high's recorded outputs for the whole 10 µs, less its own drift, at tt and 125 °C (about 25 CPU-minutes) |
| `make spur-fine` | the spur bench at tt with finer filter, ring and sine steps, which checks the bench's own |
| `make ring-noise`, `make phase-noise-plot` | the ring's phase noise by source at every corner, and its plot from the tt run |
| `make opcheck` | every block's operating point with the model check on |
| `make whole`, `make corners`, `make frac` | the whole transistor loop at tt, at ss and ff, and at word 16.25 |
| `make bottom`, `make fast` | the whole loop released from preset 10, and started 8 % fast |
| `make loop-cold` | the loop bench at ss, −40 °C and 1.71 V, a crossing outside the sign-off corners |
| `make ring-ends`, `make tuning`, `make vco-check` | band ends at ss and ff, every band at five control voltages at tt, ss and ff, and the sweep's ring against the ring with the real divider, mux and buffer and against a long run, at tt and at tt and 125 °C |
| `make mux-powerup` | the multiplexer from power-up with the ring stopped |
| `make flow`, `make area` | the logic through the stock OpenROAD flow into build/flow, and the area bench |
| `make plots` | the datasheet's plots and row table from `make tuning` and `make test` |
| `make crossings DECK=benches/bias_tb.sp` | a block bench at slow and cold, fast and hot at 1.71 V, and tt with high and low passives |

The plant table must be made again with `make plant` whenever the ring or the
filter changes, and committed.

Runs leave their decks, logs and figures in build/signoff/. Nothing in build/ is
committed.

### Logic flow

`make flow` takes planq_logic through the stock OpenROAD flow on sky130hd
(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, work in
build/flow): read_slang, the slow (100 °C, 1.60 V) and fast (−40 °C, 1.95 V)
Liberty files in one run, and flow/planq_logic.sdc with ref at 20 ns, div at
6 ns, a 5 % derate, the clock crossings bounded at the receiving clock's period
with no hold check, and p due 5 ns after div's edge. The flow bench of
signoff/planq.toml (benches/flow.py) runs the same flow in its own folder, then
times the final database one Liberty corner at a time with the routed
parasitics and prints the worst setup and hold slack of each corner, the
detailed router's DRC count and the antenna check's count. It fails when a
report or a line of it is missing. Run alone with `signoff sim
signoff/planq.toml flow` beside one other simulation, it took 18 minutes
(about 17 CPU-minutes) and gave +1.32 ns setup and +0.31 ns hold at the slow
corner, +3.79 ns setup and +0.09 ns hold at the fast corner, 0 DRC and 0
antenna violations. The MASH is pipelined in 4-bit digits to meet the 6 ns div
period, and the five attempts are in doc/failures.rst. The flow's own `make lvs`
fails as installed on this machine and is left out: the logic's layout is
judged here for slack, DRC and antennas only.

## Continuous integration

`bash .ci/run` installs the Python packages, checks the tools, runs `make
test` (the unit tests, the loop filter's layout, then `signoff run` on both
configurations side by side) and prints signoff/pending. No limit inside a
bench counts seconds: benches count cycles, steps and runs, and signoff's
`minutes` is each bench's only clock.

A clean clone of commit e319aa4 with an empty HOME and ../shared beside it,
on 8 cores with nothing else on the machine, took 24.9 minutes of wall time and
76.5 CPU-minutes (user 4487 s and system 102 s of the whole run, from
`/usr/bin/time`), SIGNOFF OPEN on both configurations with every failed row on
the pending list and the four planted faults caught, exit 0. That meets the
limits of 30 minutes on 8 cores and 100 CPU-minutes, with 5.1 minutes of wall
time to spare: the loop bench at ff alone takes 19.9 CPU-minutes in one process
and sets the wall time. The same run of commit 00433c2, whose changes since
then are the vco bench's reuse of the model's band selection and documents,
took 26.7 minutes and 84.4 CPU-minutes (user 4955 s and system 109 s), exit 0,
with the simulating benches slower by 2 to 30 % (the loop bench at ff 1250 CPU-seconds
against 1196, the vco bench 401 against 308, the logic bench 41 against 43). The last run pinned to two cores was of commit 3b9e530
(`taskset -c 0,1 bash .ci/run`: 42.7 minutes and 82.9 CPU-minutes, exit 0),
before the filter's shields; it has not been repeated since. The table gives
each bench's CPU-minutes, from the `cpu_bench_s` line that each bench prints
(its own process and every child it waited for), against a budget that shares
out the 100:

| Bench (runs) | 8 cores, e319aa4 | Budget |
|---|---|---|
| loop (3) | 36.2 | 30 |
| flow (1) | 8.1 | 12 |
| spur (13) | 7.6 | 12 |
| model, model_gain and fault_model_row (6) | 5.3 | 9 |
| drift (3) | 4.6 | 5 |
| vco (7) | 5.1 | 9 |
| settling (loop filter) (5) | 2.2 | 7 |
| logic and fault_logic (2) | 1.6 | 3 |
| area (3) | 1.1 | 1 |
| opcheck (3) | 0.4 | 1 |
| the rest: unit tests, layout, the filter's DRC, LVS and extraction, the mux bench and fault_mux, signoff itself | 4.4 | 11 |
| whole run (user and system time) | 76.5 | 100 |

The loop bench's corners took 485, 489 and 1196 CPU-seconds at tt, ss and ff.
Its ff corner runs at 30 ps, its third probe runs ten cycles and its lock stage
twenty, and every stage of the whole loop also spends about 27 s expanding the
netlist before it simulates. It overruns its share of the budget by 6
CPU-minutes, and the area bench its share by 0.1, which the other benches
leave free on an idle machine. The drift bench's two replays of the ring on
the filter's recorded outputs take most of its 81 to 111 CPU-seconds a corner.

## Files

| Folder | Contents |
|---|---|
| cells/ | one analog block a file, and planq_core, which joins them |
| benches/ | ngspice decks, the loop, model, vco, drift, phase-noise and operating-point benches and their measurements |
| rtl/ | the logic: planq_logic and its modules |
| flow/ | the logic's configuration and constraints for the stock OpenROAD flow (make flow) |
| layout/ | the loop filter's Magic script (make layout) |
| tb/ | the logic bench (cocotb on Icarus), the reset test and the MASH's co-simulation wrapper |
| model/ | the loop model in z, its noise and spur sums, the plant of the logic bench and the MASH's reference model |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | unit tests, the plant tables and other cases (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | datasheet, design review, design failures and the plots with their scripts |
