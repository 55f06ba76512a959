CONFIG := signoff/ctdsm.toml
CORE_CONFIG := signoff/qcore.toml
PYTHON ?= python3
# KLayout's Python, which has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all sim test check layout plots lock crossings convergence sweep seeds sndr clean

all: test

SIM_FOLDER := build/signoff/ctdsm.sim.loop_fast/spec/loop_fast/tt

sim: layout
	@echo "Runs the whole modulator on transistors at tt (fast mode, 0.25 FS DC, the"
	@echo "extracted core, 297 cycles), then the blocks at that corner and the model beside"
	@echo "it. It takes 10 to 20 CPU-minutes on one core and prints nothing until the end."
	signoff sim $(CONFIG) loop_fast --corner tt
	@echo "Waveforms: $(SIM_FOLDER)/loop/loop.raw (ngspice raw), with its deck and log beside it."
	@echo "Block runs and the model: $(SIM_FOLDER)/blocks_fast, core_fast, noise and model."

test:
	$(PYTHON) -m pytest -q

# The drawn core is built from ip/qcore.spice, so a change to its netlist is
# drawn again before any bench simulates it.
layout: build/gds/qcore.gds

build/gds/qcore.gds: layout/qcore.py layout/devices.py ip/qcore.spice ip/strongarm.spice ip/srlatch.spice ip/clg.spice ip/ccsw.spice
	$(LAYOUT_PYTHON) layout/qcore.py --out $@

# Both configurations run even when the first one fails.
check: test layout
	signoff run $(CORE_CONFIG); core=$$?; signoff run $(CONFIG); whole=$$?; exit $$((core || whole))

plots: doc/qcore_layout.png
	$(PYTHON) doc/plots.py $(PLOTS_FROM)

# Model figures come from a whole run by default. PLOTS_FROM can point
# doc/plots.py at other folders (--model, --noise, --values, --corners).
PLOTS_FROM ?=

# Model sweeps too long for CI, on one corner's block parameters, into
# doc/sweeps.md. SWEEP_CORNER=ss or ff runs another corner.
SWEEP_CORNER ?= tt

sweep: layout
	signoff sim $(CONFIG) model --corner $(SWEEP_CORNER)
	$(PYTHON) tools/sweep.py --run build/signoff/ctdsm.sim.model/spec/model/$(SWEEP_CORNER)

# The model's peak SNDR against its noise seed at every corner, into
# doc/seeds.md, from the model run folders of the last whole `signoff run`.
SEEDS_FROM ?= build/signoff/ctdsm/spec/model
SEEDS_JOBS ?= 2

seeds:
	$(PYTHON) tools/seeds.py --runs $(SEEDS_FROM) --jobs $(SEEDS_JOBS)

doc/qcore_layout.png: build/gds/qcore.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@ -rd width=1800

# Each block's shortest benches at corners crossed from the specification's
# ranges, outside CI. Logs land in build/crossings/.
CROSSINGS := ff_lowv_hot tt_rc_high tt_rc_low ss_rc_low ff_rc_high

crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for rate in 1 0; do \
	    signoff sim bench/crossings.toml core --corner $$corner --samples 0 \
	      --at eld=0.5 --at rate=$$rate -j 1 | tee build/crossings/core_$${corner}_rate$$rate.log; \
	  done; \
	  signoff sim bench/crossings.toml stab --corner $$corner | tee build/crossings/stab_$$corner.log; \
	  signoff sim bench/crossings.toml noise --corner $$corner | tee build/crossings/noise_$$corner.log; \
	done

# One core point again with half the time step, reltol 1e-4 throughout and no
# device bypass. Its charge_err_pct must stay within 0.2 % of the normal run's.
CONVERGENCE := build/convergence
# the core bench post's window, as in signoff/ctdsm.toml
CORE_CYCLES := --start 8 --pattern 8

convergence:
	signoff sim $(CONFIG) core --corner tt --samples 0 --at eld=0.5 --at rate=1 -j 1
	rm -rf $(CONVERGENCE) && mkdir -p $(CONVERGENCE)
	cp build/signoff/ctdsm.sim.core/spec/core/tt_eld_0.5_rate_1.0/core.dat $(CONVERGENCE)/normal.dat
	cp build/signoff/ctdsm.sim.core/spec/core/tt_eld_0.5_rate_1.0/cells.spice $(CONVERGENCE)/
	cp build/signoff/ctdsm.sim.core/spice/.spiceinit $(CONVERGENCE)/
	sed -e 's/reltol=1e-3/reltol=1e-4/' -e 's/measure_reltol = 3e-4/measure_reltol = 1e-4/' \
	  -e 's/ steps=25/ steps=50/' -e 's/^\.option bypass=1/.option bypass=0/' \
	  build/signoff/ctdsm.sim.core/spec/core/tt_eld_0.5_rate_1.0/run.sp > $(CONVERGENCE)/run.sp
	grep -q 'reltol=1e-4' $(CONVERGENCE)/run.sp && grep -q ' steps=50' $(CONVERGENCE)/run.sp
	grep -q 'measure_reltol = 1e-4' $(CONVERGENCE)/run.sp && grep -q '^.option bypass=0' $(CONVERGENCE)/run.sp
	cd $(CONVERGENCE) && ngspice -b run.sp > run.log 2>&1
	$(PYTHON) bench/core_post.py --data $(CONVERGENCE)/normal.dat $(CORE_CYCLES) | grep err_pct
	$(PYTHON) bench/core_post.py --data $(CONVERGENCE)/core.dat $(CORE_CYCLES) | grep err_pct

# The whole modulator on transistors with a -3 dBFS sine at SNDR_CORNER, both
# modes side by side, beside the model on the same records, into
# doc/sndr_record.md. Hours of CPU, outside CI. A failed run is recorded too.
SNDR_CORNER ?= tt
SNDR_FOLDER := build/signoff/sndr.sim.sndr
SNDR_FAST := signoff sim bench/sndr.toml sndr_fast --corner $(SNDR_CORNER)
SNDR_SLOW := signoff sim bench/sndr.toml sndr_slow --corner $(SNDR_CORNER)

sndr: layout
	mkdir -p build/sndr
	git describe --always --dirty --exclude '*' > build/sndr/commit
	$(SNDR_FAST) > build/sndr/fast.log 2>&1 & $(SNDR_SLOW) > build/sndr/slow.log 2>&1 & wait
	$(PYTHON) tools/sndr_doc.py --commit "$$(cat build/sndr/commit)" \
	  --run fast $(SNDR_FOLDER)_fast/spec/sndr_fast/$(SNDR_CORNER) build/sndr/fast.log "$(SNDR_FAST)" \
	  --run slow $(SNDR_FOLDER)_slow/spec/sndr_slow/$(SNDR_CORNER) build/sndr/slow.log "$(SNDR_SLOW)"

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec .pytest_cache
