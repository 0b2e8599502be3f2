CORNER ?= tt
CONFIG := signoff/proquad.toml
PYTHON ?= python3

.PHONY: loop test unit signoff plots bench model budget layout datasheet

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	signoff sim $(CONFIG) loop10 --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

plots:
	$(PYTHON) doc/plots/make_plots.py

bench model budget layout datasheet:
	@echo "make $@: not built yet; signoff/pending lists it" >&2
	@exit 1
