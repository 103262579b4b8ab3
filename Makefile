# Planq

CONFIG := signoff/planq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)

.PHONY: all test unit layout signoff whole corners frac bottom fast ring-ends tuning mux-powerup crossings \
	model plant model-crossings model-check logic vco vco-crossings vco-check mux drift drift-long spur-fine ring-noise opcheck plots phase-noise-plot flow flow-run \
	loop-cold

# run the closed loop at the typical corner
all:
	$(SIM) loop --corner tt

# exactly what CI runs
test: unit layout signoff

# draw the loop filter into build/gds/loopfilter.gds
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/loopfilter.tcl

# the logic through the stock OpenROAD flow on sky130hd, into build/flow or FLOW_WORK
FLOW_WORK ?= $(CURDIR)/build/flow
FLOW_CORES ?= $(shell nproc)
FLOW_MAKE = $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk PLANQ_ROOT=$(CURDIR) \
  WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES)

flow:
	@mkdir -p $(FLOW_WORK)
	$(FLOW_MAKE) > $(FLOW_WORK).log 2>&1 || { tail -40 $(FLOW_WORK).log; exit 1; }

# one OpenROAD script on the flow's results, as in make flow-run FLOW_SCRIPT=slack.tcl CORNERS=slow
flow-run:
	$(FLOW_MAKE) run RUN_SCRIPT=$(abspath $(FLOW_SCRIPT))

unit:
	python3 -m pytest -q -p no:cacheprovider tests

# every configuration at once, each printed whole when all have ended
signoff:
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  (signoff run $$config > $$log 2>&1; echo $$? > $$log.status) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  echo "signoff run $$config"; cat $$log; \
	  test "$$(cat $$log.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# the loop bench at slow and cold, ss at -40 C and 1.71 V
loop-cold: layout
	$(SIM) loop --corner ss --at temp=-40

# whole transistor loop at tt, then at the slow and fast corners
whole:
	$(SIM) loop_whole --corner tt

corners:
	$(SIM) loop_whole --corner ss,ff

# fractional word 16.25 at tt
frac:
	$(SIM) loop_frac --corner tt

# release from preset 10, and a start 8 % fast
bottom:
	$(SIM) loop_bottom --corner tt

fast:
	$(SIM) loop_fast --corner tt

# ring band ends with the compensated bias at ss and ff
ring-ends:
	$(SIM) ring_ends --corner ss,ff

# every band at five control voltages, at tt, ss and ff
tuning:
	$(SIM) ring_tuning --corner tt,ss,ff

# mux from power-up with the ring stopped
mux-powerup:
	$(SIM) mux_powerup --corner tt

# a block bench at the crossings of the ranges, e.g. make crossings DECK=benches/bias_tb.sp
crossings:
	python3 benches/crossing.py $(DECK)

# loop model at the three corners, and the logic bench's plant tables at tt and at ff, 125 C and 1.89 V
model:
	$(SIM) model --corner tt,ss,ff

plant:
	$(SIM) model_plant --corner tt
	$(SIM) model_plant_hot --corner ff --at temp=125 --at vdd=1.89

# loop gain at hot with low R and at cold with high R
model-crossings:
	$(SIM) model_gain --corner ff --at temp=125 --at vdd=1.71 --out build/crossings/model_ff_hot
	$(SIM) model_gain --corner ss --at temp=-40 --at vdd=1.71 --out build/crossings/model_ss_cold

# the model bench's predicted ring windows, points a band, charge steps and ring noise step against finer ones, at tt
model-check:
	$(SIM) model_check --corner tt

# logic bench around the plant, with the reset test
logic:
	$(SIM) logic --corner tt

# tuning range, band overlap and the divider at the top band, at every corner
vco:
	$(SIM) vco --corner tt,ss,ff

# the vco bench at every crossing of tt, ss and ff with 1.71, 1.8 and 1.89 V and -40, 27 and 125 C, each in
# its own folder (make -j vco-crossings runs them side by side)
VCO_CROSSINGS := $(foreach c,tt ss ff,$(foreach t,-40 27 125,$(foreach v,1.71 1.8 1.89,vco-crossing/$(c)_$(t)_$(v))))
vco-crossings: $(VCO_CROSSINGS)

vco-crossing/%:
	$(SIM) vco --corner $(word 1,$(subst _, ,$*)) --at temp=$(word 2,$(subst _, ,$*)) \
		--at vdd=$(word 3,$(subst _, ,$*)) --out build/crossings/vco_$*

# the ring stand-in against the ring with the real divider, mux and buffer at five band ends, and the
# overlap's two band ends against a long run, at tt and at tt and 125 C
vco-check:
	$(SIM) vco_check --corner tt --at temp=27,125

# shortest clkout pulse while the multiplexer switches and resets, at every corner
mux:
	$(SIM) mux --corner tt,ss,ff

# holdover drift at 125 C, at every corner
drift:
	$(SIM) drift --corner tt,ss,ff

# check of the drift bench's read: the ring on the recorded outputs of the stop high for the whole
# 10 us, less its own drift on steady outputs, at tt and 125 C
drift-long: layout
	$(SIM) drift_long --corner tt --at temp=125

# the spur bench with finer filter, ring and sine steps, at tt
spur-fine:
	$(SIM) spur_fine --corner tt --samples 0

# ring phase noise by source at every corner
ring-noise:
	$(SIM) ring_noise --corner tt,ss,ff

# each block's operating point with the model check on, at every corner
opcheck:
	$(SIM) opcheck --corner tt,ss,ff

# area of every block, drawn, floorplanned or estimated from its devices
.PHONY: area
area:
	$(SIM) area --corner tt

# redraw doc/plots from make tuning and make test, and the datasheet's row table
plots:
	python3 doc/plots/make_plots.py
	python3 doc/make_rows.py --label "the last make test"

phase-noise-plot:
	python3 doc/plots/plot_phase_noise.py
