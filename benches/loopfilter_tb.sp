* Planq loop filter settling bench
.include benches/drivers.sp

* Solver settings
* A relative tolerance of 2e-4 with steps of at most 200 ps moved the figure by +0.002 % of the step
* at tt against 1e-5 and 20 ps, with 32,000 Newton iterations against 128,000. At 1e-4, steps of
* 400 ps or trtol=20 moved it by +0.02 % (runs of this deck at tt outside CI).
.option method=trap reltol=2e-4 klu
; 1 Tohm on every node gives the switched nodes a DC path for the operating point
.option rshunt=1e12

* ring control pair load
* A copy of the oscillator's degenerated V-to-I input, the next stage on vcp and vcn.
.subckt ring_control_load vdd vss vcp vcn tail
xmp vdd vcp source_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; ring input size
xmn vdd vcn source_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; ring input size
xrs source_p source_n vss sky130_fd_pr__res_high_po w=0.35 l=3.4 ; ring degeneration
xtp source_p tail vss vss sky130_fd_pr__nfet_01v8 w=22 l=2 m=15 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; ring tail
xtn source_n tail vss vss sky130_fd_pr__nfet_01v8 w=22 l=2 m=15 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; ring tail
.ends ring_control_load

* one filter with its drivers, bias outputs and load
* Pump code 100, preset 01 from pre, no hold. The bias outputs are copies of the bias cell's output devices.
.subckt filter_bench vdd vb refs ups dns gate_pump gate_amp tail ref vcp vcn pre
xref vb 0 refs refd drive
rref refd ref 100
xup vb 0 ups up drive
xdn vb 0 dns dn drive
xicp2 vb 0 vb icp2 drive
xicp1 vb 0 0 icp1 drive
xicp0 vb 0 0 icp0 drive
xpreset1 vb 0 0 preset1 drive
xpreset0 vb 0 pre preset0 drive
xhold vb 0 0 hold drive
xout_pump ib_pump gate_pump vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; bias cell's pump output
xout_amp ib_amp gate_amp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; bias cell's op amp output
; 100 um of wiring on each bias line
cw_pump ib_pump 0 15f
cw_amp ib_amp 0 15f
xlf vdd 0 ref up dn icp2 icp1 icp0 preset1 preset0 hold ib_pump ib_amp vcp vcn loopfilter
xring vdd 0 vcp vcn tail ring_control_load
; 300 um of control wiring to the ring
cw_vcp vcp 0 45f
cw_vcn vcn 0 45f
.ends filter_bench

* Supplies
vcore vdd 0 {vdd}
vbench vb 0 {vdd}

* Bias currents
* ipump, iamp and ivco are the bias cell's outputs at each corner, set by the configuration.
* Each feeds a diode equal to its output device.
ipump gate_pump 0 {ipump}
xpump_diode gate_pump gate_pump vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
iamp gate_amp 0 {iamp}
xamp_diode gate_amp gate_amp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
; the ring tails carry 8.25 times ib_vco
itail vdd tail {8.25*ivco}
xtail_diode tail tail 0 0 sky130_fd_pr__nfet_01v8 w=22 l=2 m=15 ad=6.38 as=6.38 pd=44.58 ps=44.58

* Timing
* Reference cycle k rises at 2 ns + k 20 ns. Preset 01 holds the filter until 1 ns into cycle 8, as the
* sequencer starts it. Cycles 8 to 14 run the locked pattern, up for the first half of ref high and dn
* for the second. Cycle 15 is the pumped cycle, up 7.5 ns and dn 2.5 ns, 5 ns of net up. Both windows
* stop after it. Releasing the preset in cycle 3 or 12 instead moved the figure by under 0.01 % of the
* step at tt and by 0.013 % at ss, -40 C and 1.71 V (runs of this deck outside CI).
.param tpump=302n
vpre pre 0 pwl(0 {vdd} 163n {vdd} 163.1n 0)
vref refs 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vup_locked up_locked 0 pulse(0 {vdd} 2n 100p 100p 4.9n 20n)
vdn_locked dn_locked 0 pulse(0 {vdd} 7n 100p 100p 4.9n 20n)
vup_pumped up_pumped 0 pwl(0 0 {tpump} 0 {tpump+0.1n} {vdd} {tpump+7.5n} {vdd} {tpump+7.6n} 0)
vdn_pumped dn_pumped 0 pwl(0 0 {tpump+7.5n} 0 {tpump+7.6n} {vdd} {tpump+10n} {vdd} {tpump+10.1n} 0)
bups ups 0 v={time < tpump-2n ? v(up_locked) : v(up_pumped)}
bdns dns 0 v={time < tpump-2n ? v(dn_locked) : v(dn_pumped)}

* Filter on the 50 MHz reference, or with its pumped transfer run on
* With keep low the reference stops low after the pumped cycle's falling edge, so the transfer
* runs to its final value.
vkeep keep 0 dc 1
brefs_run refs_run 0 v={time < tpump+13n || v(keep) > 0.5 ? v(refs) : 0}
xf vdd vb refs_run ups dns gate_pump gate_amp tail ref vcp vcn pre filter_bench

.control
set noaskquit
set num_threads=1
save v(vcp) v(vcn) v(ref) v(vdd) v(xf.xlf.pp) v(xf.xlf.pn) v(xf.xlf.s2)

* Run the filter twice from the same start
* The runs agree until the phase's end. Two filters in one run took 360 CPU-s at tt against 195
* for two runs of one. The first run ends with the phase after the pumped transfer.
tran 100p 333n 0 200p

* Take vd at the pumped transfer's ends and at the next phase's end
* Read the phase's end at ref's rising crossing on the block's pin. The switches open one gate
* chain later, so the figure errs slightly high. The edge itself moves vd by about -0.45 mV before
* the crossing at tt, so the run whose reference stops cannot give this reading.
let vd = v(vcp) - v(vcn)
let half = 0.5*v(vdd)[0]
meas tran transfer_start when v(ref)=$&half fall=1 td=305n
meas tran transfer_end when v(ref)=$&half rise=1 td=315n
meas tran sampling_end when v(ref)=$&half fall=1 td=325n
meas tran start_a find vd at=$&transfer_start
meas tran end_a find vd at=$&transfer_end
meas tran late_a find vd at=$&sampling_end

* Take Cs's differential voltage as s2 starts to rise and just before the phase's end
* The steering lines couple up to 20 fF into the drawn Cs, and at the reference's falling edge they
* are still moving, so the first reading waits for s2, as the model bench's charge run does.
let cs = v(xf.xlf.pp) - v(xf.xlf.pn)
let tenth = 0.1*v(vdd)[0]
meas tran s2_opening when v(xf.xlf.s2)=$&tenth rise=1 td=305n
let cs_start_time = s2_opening - 20p
let cs_end_time = transfer_end - 20p
meas tran cs_start_a find cs at=$&cs_start_time
meas tran cs_end_a find cs at=$&cs_end_time

* Run to 30 ns into the long transfer
* The op amp has settled 20 ns in, and once the switching stops the common mode drifts, so the
* final value is taken 30 ns in and its drift over the last 10 ns is printed beside it.
alter vkeep dc=0
tran 100p 343n 0 200p
let vd = v(vcp) - v(vcn)
let half = 0.5*v(vdd)[0]
meas tran transfer_start when v(ref)=$&half fall=1 td=305n
meas tran start_b find vd at=$&transfer_start
meas tran middle_b find vd at=332n
meas tran final_b find vd at=342n

* Compare the step at the phase's end with the final step
let start_a = tran1.start_a
let end_a = tran1.end_a
let late_a = tran1.late_a
let cs_start_mv = tran1.cs_start_a*1e3
let transfer_left_pct = tran1.cs_end_a/tran1.cs_start_a*100
let step_final = final_b - start_b
let step_mv = step_final*1e3
let settle_signed_pct = ((end_a - start_a)/step_final - 1)*100
let settle_error_pct = abs(settle_signed_pct)
let late_signed_pct = ((late_a - start_a)/step_final - 1)*100
let final_drift_pct = (final_b - middle_b)/step_final*100
let start_vd_mv = start_a*1e3
echo "step_mv = $&step_mv"
echo "start_vd_mv = $&start_vd_mv"
echo "settle_signed_pct = $&settle_signed_pct"
echo "late_signed_pct = $&late_signed_pct"
echo "final_drift_pct = $&final_drift_pct"
echo "cs_start_mv = $&cs_start_mv"
echo "transfer_left_pct = $&transfer_left_pct"
echo "settle_error_pct = $&settle_error_pct"
.endc
.end
