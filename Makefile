# Planq

CONFIG := signoff/planq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)

.PHONY: all test unit signoff whole corners frac bottom fast ring-ends tuning mux-powerup crossings plots

# run the closed loop at the typical corner
all:
	$(SIM) loop --corner tt

# exactly what CI runs
test: unit signoff

unit:
	python3 -m pytest -q -p no:cacheprovider tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# whole transistor loop at tt, then at the slow and fast corners
whole:
	$(SIM) loop_whole --corner tt

corners:
	$(SIM) loop_whole --corner ss,ff

# fractional word 16.25 at tt
frac:
	$(SIM) loop_frac --corner tt

# release from the bottom of the control range, and a start 8 % fast
bottom:
	$(SIM) loop_bottom --corner tt

fast:
	$(SIM) loop_fast --corner tt

# ring band ends with the compensated bias at ss and ff
ring-ends:
	$(SIM) ring_ends --corner ss,ff

# every band at five control voltages, at tt
tuning:
	$(SIM) ring_tuning --corner tt

# mux from power-up with the ring stopped
mux-powerup:
	$(SIM) mux_powerup --corner tt

# a block bench at the crossings of the ranges, e.g. make crossings DECK=benches/bias_tb.sp
crossings:
	python3 benches/crossing.py $(DECK)

# redraw doc/plots from the runs above
plots:
	python3 doc/plots/make_plots.py
