CORNER ?= tt
PYTHON ?= python3

.PHONY: loop model rtl layout datasheet test signoff clean

loop:
	tclsh scripts/loop.tcl --corner $(CORNER) --out build/loop/$(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/bowfin.toml

# both simulators and the reset test, then the cell count on sky130_fd_sc_hd
rtl:
	tclsh scripts/rtl.tcl --out build/rtl/bench --strict 1
	TMPDIR=/tmp tclsh scripts/rtl.tcl synth --out build/rtl/synth

model layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
