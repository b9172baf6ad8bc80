CORNER ?= tt
# every Python command runs from the environment that make setup keeps in build/venv, the drivers'
# python3 too; KLayout's plots keep $(PYTHON_EXE), which has the klayout module
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON = $(CURDIR)/build/venv/bin/python3
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = build/layout/bowfin_pump.gds build/layout/bowfin_bias.gds
MERGED = build/merged/bowfin_pump.spice build/merged/bowfin_bias.spice

# the drawings stay for signoff after the merged netlists are made from them
.SECONDARY: $(LAYOUTS)

.PHONY: setup loop loop-whole model noise supply power rtl flow crossings layout datasheet plots test signoff clean step_plot

# the Debian packages and build/venv with requirements.txt (scripts/setup.sh), which does nothing
# once its stamp matches
setup:
	bash scripts/setup.sh

loop: $(MERGED) | setup
	tclsh scripts/loop.tcl --corner $(CORNER) --out build/loop/$(CORNER)

# the whole loop on transistors, at a corner where the loop bench takes the split; its figures
# are kept in build/loop-whole/CORNER/loop.log for make datasheet
loop-whole: $(MERGED) | setup
	mkdir -p build/loop-whole/$(CORNER)
	{ tclsh scripts/loop.tcl --whole --corner $(CORNER) --out build/loop-whole/$(CORNER); \
		echo $$? > build/loop-whole/$(CORNER)/status; } 2>&1 | tee build/loop-whole/$(CORNER)/loop.log
	exit $$(cat build/loop-whole/$(CORNER)/status)

# the whole loop's phase step beside the model's, from the records that make loop-whole left
step_plot: | setup
	$(PYTHON) scripts/loop_step_png.py build/loop-whole/$(CORNER)/loop doc/loop_step_$(CORNER).png \
		--model model build/loop-whole/$(CORNER)/loop/model_step.txt \
		--title "$(CORNER): make loop-whole at $$(git rev-parse --short HEAD), extracted pump and bias, and its model"

test: $(MERGED) | setup
	$(PYTHON) -m pytest -q tests

signoff: | setup
	signoff run signoff/bowfin.toml

# the model bench, then every band's tuning curve for the logic's bench, which signoff never runs
model: $(MERGED) | setup
	tclsh scripts/loop.tcl --stage model --corner $(CORNER) --out build/model/$(CORNER)
	tclsh scripts/loop.tcl --stage curves --corner $(CORNER) --out build/model/$(CORNER)
	cp build/model/$(CORNER)/ring_curves.txt tests/cases/ring_curves_$(CORNER).txt

# the jitter estimate by source at any corner, which the model bench gives only where a row reads it
noise: $(MERGED) | setup
	tclsh scripts/loop.tcl --stage noise --corner $(CORNER) --out build/noise/$(CORNER)

# the band that the logic's search finds at 1.71, 1.8 and 1.89 V, held at each of them
supply: $(MERGED) | setup
	tclsh scripts/loop.tcl --stage supply --corner $(CORNER) --out build/supply/$(CORNER)

# each block's supply power in the whole transistor loop, closed in lock at 800 MHz
power: $(MERGED) | setup
	tclsh scripts/loop.tcl --stage power --corner $(CORNER) --out build/power/$(CORNER)

# both simulators and the reset test, then the cell count on sky130_fd_sc_hd
rtl: | setup
	tclsh scripts/rtl.tcl --out build/rtl/bench --strict 1
	TMPDIR=/tmp tclsh scripts/rtl.tcl synth --out build/rtl/synth

# the logic through the stock OpenROAD flow, timed at its slow and fast corners, and its plot
flow: | setup
	tclsh flow/run.tcl --out build/flow
	$(PYTHON_EXE) scripts/layout_png.py build/flow/results/sky130hd/bowfin_ctrl/base/6_final.gds \
		doc/layout_logic.png --width 600 --levels 1 \
		--title "make flow at $$(git rev-parse --short HEAD): bowfin_ctrl routed on sky130_fd_sc_hd"

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: $(MERGED) | setup
	tclsh scripts/crossings.tcl --out build/crossings

# pump and bias drawn by their Magic scripts, then judged by sign-off
layout: $(MERGED) | setup
	signoff run signoff/pump.toml --only drc,lvs,pex
	signoff run signoff/bias.toml --only drc,lvs,pex
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bowfin_pump.gds doc/layout_pump.png --width 500
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bowfin_bias.gds doc/layout_bias.png --width 600

build/layout/%.gds: layout/%.tcl | setup
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	test -s $@

# the extraction with its alike fingers merged, which every bench simulates
build/merged/%.spice: build/layout/%.gds scripts/merge_fingers.tcl | setup
	signoff extract signoff/$(patsubst bowfin_%,%,$*).toml -D merged= --out build/signoff/extract-$* $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

# the outputs of a whole signoff run in BUILD, of make power in POWER and of make loop-whole in
# WHOLE (CORNER=LOG words, optional) record no revision, so RUN, POWER_RUN and WHOLE_RUN name them
BUILD ?= build
POWER ?= $(BUILD)/power/tt/power.txt
WHOLE ?=
WHOLE_RUN ?=
datasheet: | setup
	@test -n "$(RUN)" -a -n "$(POWER_RUN)" || { echo "make datasheet: give RUN and POWER_RUN, the runs that left BUILD and POWER" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py --build $(BUILD) --power $(POWER) --run "$(RUN)" --power-run "$(POWER_RUN)" \
		$(foreach log,$(WHOLE),--whole $(log)) $(if $(WHOLE_RUN),--whole-run "$(WHOLE_RUN)")

# every band's tuning curve at each corner from the committed curves, and the phase noise of a model run at ss
plots: | setup
	@test -n "$(MODEL_RUN)" -a -n "$(MODEL_RUN_NAME)" || { echo "make plots: give MODEL_RUN (a model run's folder at ss) and MODEL_RUN_NAME" >&2; exit 1; }
	$(PYTHON) scripts/tuning_png.py doc/tuning_curves.png \
		--curves tt tests/cases/ring_curves_tt.txt --curves ss tests/cases/ring_curves_ss.txt \
		--curves ff tests/cases/ring_curves_ff.txt \
		--title "make model CORNER=tt, ss and ff at revision $$(git log -1 --format=%h -- tests/cases/ring_curves_tt.txt tests/cases/ring_curves_ss.txt tests/cases/ring_curves_ff.txt): schematic ring, buffers and divider with the extracted bias"
	$(PYTHON) scripts/phase_noise_png.py $(MODEL_RUN)/phase_noise.txt doc/phase_noise_ss.png \
		--jitter $(MODEL_RUN)/noise.json \
		--title "ss: model bench of the $(MODEL_RUN_NAME), on the schematic ring with the extracted pump and bias"

clean:
	rm -rf build
