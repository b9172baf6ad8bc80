CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = build/layout/bowfin_pump.gds build/layout/bowfin_bias.gds
MERGED = build/merged/bowfin_pump.spice build/merged/bowfin_bias.spice

# the drawings stay for signoff after the merged netlists are made from them
.SECONDARY: $(LAYOUTS)

.PHONY: loop loop-whole model noise rtl flow crossings layout datasheet test signoff clean step_plot

loop: $(MERGED)
	tclsh scripts/loop.tcl --corner $(CORNER) --out build/loop/$(CORNER)

# the whole loop on transistors, at a corner where the loop bench takes the split
loop-whole: $(MERGED)
	tclsh scripts/loop.tcl --whole --corner $(CORNER) --out build/loop-whole/$(CORNER)

# the whole loop's phase step beside the model's, from the records that make loop-whole left
step_plot:
	$(PYTHON) scripts/loop_step_png.py build/loop-whole/$(CORNER)/loop doc/loop_step_$(CORNER).png \
		--model model build/loop-whole/$(CORNER)/loop/model_step.txt \
		--title "$(CORNER): make loop-whole at $$(git rev-parse --short HEAD), extracted pump and bias, and its model"

test: $(MERGED)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/bowfin.toml

# the model bench, then every band's tuning curve for the logic's bench, which signoff never runs
model: $(MERGED)
	tclsh scripts/loop.tcl --stage model --corner $(CORNER) --out build/model/$(CORNER)
	tclsh scripts/loop.tcl --stage curves --corner $(CORNER) --out build/model/$(CORNER)
	cp build/model/$(CORNER)/ring_curves.txt tests/cases/ring_curves_$(CORNER).txt

# the jitter estimate by source at any corner, which the model bench gives only where a row reads it
noise: $(MERGED)
	tclsh scripts/loop.tcl --stage noise --corner $(CORNER) --out build/noise/$(CORNER)

# both simulators and the reset test, then the cell count on sky130_fd_sc_hd
rtl:
	tclsh scripts/rtl.tcl --out build/rtl/bench --strict 1
	TMPDIR=/tmp tclsh scripts/rtl.tcl synth --out build/rtl/synth

# the logic through the stock OpenROAD flow, timed at its slow and fast corners, and its plot
flow:
	tclsh flow/run.tcl --out build/flow
	$(PYTHON_EXE) scripts/layout_png.py build/flow/results/sky130hd/bowfin_ctrl/base/6_final.gds \
		doc/layout_logic.png --width 600 --levels 1 \
		--title "make flow at $$(git rev-parse --short HEAD): bowfin_ctrl routed on sky130_fd_sc_hd"

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: $(MERGED)
	tclsh scripts/crossings.tcl --out build/crossings

# pump and bias drawn by their Magic scripts, then judged by sign-off
layout: $(MERGED)
	signoff run signoff/pump.toml --only drc,lvs,pex
	signoff run signoff/bias.toml --only drc,lvs,pex
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bowfin_pump.gds doc/layout_pump.png --width 500
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bowfin_bias.gds doc/layout_bias.png --width 600

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	test -s $@

# the extraction with its alike fingers merged, which every bench simulates
build/merged/%.spice: build/layout/%.gds scripts/merge_fingers.tcl
	signoff extract signoff/$(patsubst bowfin_%,%,$*).toml -D merged= --out build/signoff/extract-$* $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
