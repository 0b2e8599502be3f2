SHELL := /bin/bash
CORNER ?= tt
CONFIG := signoff/proquad.toml
PYTHON ?= python3

.PHONY: loop test unit signoff plots bench model budget layout datasheet

# LOOP BENCHES
# Both benches in one signoff sim, whose status fails on any lock row or model_agreement missed or not measured
# at the corner, and names it.
loop: build/extracted/quad.merged.spice
	@mkdir -p build
	signoff sim $(CONFIG) loop loop10 --corner $(CORNER) 2>&1 | tee build/make-loop-$(CORNER).log; exit $${PIPESTATUS[0]}

unit:
	$(PYTHON) -m pytest -q tests

# Both configurations run whole, the drawn quad's after the IP's, and either one failing fails the target.
signoff: build/extracted/quad.merged.spice
	@status=0; signoff run $(CONFIG) || status=1; signoff run signoff/quad.toml || status=1; exit $$status

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

plots:
	$(PYTHON) doc/plots/make_plots.py

# DATASHEET
# doc/datasheet.md and its plots from one whole run of both configurations, by default this tree's.
# RUN=/path/build/signoff takes a clean clone's CI run, with the GDS beside it in /path/build/layout.
# The datasheet goes first because it checks the run, so a broken run leaves the plots as they were.
RUN ?= build/signoff

datasheet:
	$(PYTHON) tools/datasheet.py $(RUN)
	$(PYTHON) doc/plots/make_plots.py $(RUN)/proquad
	$(PYTHON) doc/plots/phase_noise.py $(RUN)/proquad/spec/model/tt/budget_phase_noise.csv
	"$${PYTHON_EXE:?needs the Python with klayout}" doc/plots/layout.py --gds $(RUN)/../layout/quad.gds

# QUAD LAYOUT
# The quad drawn by its Magic script, then DRC, LVS and extraction by signoff. Benches simulate signoff's
# extraction with the parallel fingers folded, which runs about ten times faster.
build/layout/quad.gds: layout/quad.tcl layout/quad_conv.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/quad.tcl

build/extracted/quad.merged.spice: build/layout/quad.gds spice/quad.sp layout/merge_parallel.py
	signoff extract signoff/quad.toml quad
	$(PYTHON) layout/merge_parallel.py build/extracted/quad.spice $@

layout: build/extracted/quad.merged.spice
	signoff run signoff/quad.toml --only drc,lvs,pex

# WHOLE IP ON TRANSISTORS
# The closed loop on transistors at typical, from a phase step at the preset until 20 reference cycles in a row
# are inside the settling run's phase bound. It takes hours, so it stays out of CI, and its figures are also left
# in build/whole_ip/figures.txt.
.PHONY: whole-ip

whole-ip: build/extracted/quad.merged.spice
	$(PYTHON) benches/whole_ip.py

# LOGIC
.PHONY: logic logic-synth

logic:
	$(PYTHON) tb/logic_bench.py

logic-synth:
	mkdir -p build/logic
	TMPDIR=/tmp yosys -l build/logic/synth.log -p "read_slang rtl/fb_count.sv rtl/band_search.sv rtl/lock_detect.sv rtl/seq.sv rtl/spacing_cal.sv rtl/regs.sv rtl/proquad_ctl.sv --top proquad_ctl; synth -top proquad_ctl; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"

# LOGIC FLOW
# The stock OpenROAD flow on the logic, routed and timed at the slow and fast corners, in build/flow.
.PHONY: flow

flow:
	$(PYTHON) flow/run.py build/flow

# LOOP MODEL
# signoff sim holds the jitter rows, which the specification sets at tt alone, at any corner it is given, so
# at ss and ff those two are left out of the target's verdict.
model: build/extracted/quad.merged.spice
	@mkdir -p build
	@signoff sim $(CONFIG) model --corner $(CORNER) 2>&1 | tee build/make-model-$(CORNER).log; \
	missed=$$(grep "^row .*\(missed\|not measured\)" build/make-model-$(CORNER).log | \
	  { if [ "$(CORNER)" = tt ]; then cat; else grep -v "^row jitter"; fi; } | wc -l); \
	test "$$missed" -eq 0 || { echo "make model: $$missed rows missed or not measured at $(CORNER)" >&2; exit 1; }

# NOISE BUDGET
budget: build/extracted/quad.merged.spice
	signoff sim $(CONFIG) budget --corner tt

# QUAD MISMATCH BENCH
# The quad bench over its rows' mismatch samples at one corner, on the drawn quad's extraction. signoff sim
# prints a verdict line for each row, and a row missed or not measured fails the target.
BLOCK ?= quad
SEEDS ?= mc

bench: build/extracted/quad.merged.spice
	@test "$(BLOCK)" = quad -a "$(SEEDS)" = mc || { echo "make bench: only BLOCK=quad SEEDS=mc is built" >&2; exit 1; }
	@mkdir -p build
	@signoff sim -j 2 $(CONFIG) quad --corner $(CORNER) > build/make-bench-quad-$(CORNER).log 2>&1; \
	status=$$?; cat build/make-bench-quad-$(CORNER).log; \
	missed=$$(grep -c "^row .*\(missed\|not measured\)" build/make-bench-quad-$(CORNER).log); \
	test $$status -eq 0 -a "$$missed" -eq 0 || { echo "make bench: the quad bench failed at $(CORNER)" >&2; exit 1; }

# CROSSINGS
# Each block's shortest bench at the crossings of process, supply, temperature and passives, outside CI.
# Every bench runs, and then a bench that failed or a row missed or not measured fails the target.
CROSSINGS := ss_cold,ff_hot_low,ff_passive_high,ss_passive_low
CROSSING_BENCHES := pfd cp pfdcp divider quadconv pairing monitor power vco
.PHONY: crossings

crossings: build/extracted/quad.merged.spice
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim -j 2 crossings/crossings.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1 || status=1; \
	  cat build/crossings/$$bench.log; \
	  ! grep -q "^row .*\(missed\|not measured\)" build/crossings/$$bench.log || status=1; \
	done; exit $$status
