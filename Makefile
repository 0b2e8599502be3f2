CORNER ?= tt
CONFIG := signoff/proquad.toml
PYTHON ?= python3

.PHONY: loop test unit signoff plots bench model budget layout datasheet

# LOOP BENCHES
# Both benches run and print their figures. signoff sim also fails on a row that another bench must fill
# (the model comparison), so success is a bench's own last figure, cpu_s, in what it printed.
loop:
	@mkdir -p build
	@status=0; for bench in loop loop10; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) 2>&1 | tee build/make-$$bench-$(CORNER).log; \
	  grep -q "cpu_s=" build/make-$$bench-$(CORNER).log || { echo "make loop: bench $$bench failed" >&2; status=1; }; \
	done; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

plots:
	$(PYTHON) doc/plots/make_plots.py

bench layout datasheet:
	@echo "make $@: not built yet; signoff/pending lists it" >&2
	@exit 1

# LOGIC
.PHONY: logic logic-synth

logic:
	$(PYTHON) tb/logic_bench.py

logic-synth:
	mkdir -p build/logic
	TMPDIR=/tmp yosys -l build/logic/synth.log -p "read_slang rtl/fb_count.sv rtl/band_search.sv rtl/lock_detect.sv rtl/seq.sv rtl/spacing_cal.sv rtl/regs.sv rtl/proquad_ctl.sv --top proquad_ctl; synth -top proquad_ctl; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"

# LOOP MODEL
# signoff sim holds the jitter rows, which the specification sets at tt alone, at any corner it is given, so
# at ss and ff those two are left out of the target's verdict.
model:
	@mkdir -p build
	@signoff sim $(CONFIG) model --corner $(CORNER) 2>&1 | tee build/make-model-$(CORNER).log; \
	missed=$$(grep "^row .*\(missed\|not measured\)" build/make-model-$(CORNER).log | \
	  { if [ "$(CORNER)" = tt ]; then cat; else grep -v "^row jitter"; fi; } | wc -l); \
	test "$$missed" -eq 0 || { echo "make model: $$missed rows missed or not measured at $(CORNER)" >&2; exit 1; }

# NOISE BUDGET
budget:
	signoff sim $(CONFIG) budget --corner tt
