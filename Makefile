CORNER ?= tt
PYTHON ?= python3

.PHONY: loop model rtl layout datasheet test signoff clean

loop:
	tclsh scripts/loop.tcl --corner $(CORNER) --out build/loop/$(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/bowfin.toml

model rtl layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
