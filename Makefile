PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlists/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)
RTL_TESTS := $(wildcard tests/*_tb.sv)
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(filter-out layout/write.tcl,$(wildcard layout/*.tcl)))

.PHONY: all setup netlists rtl layout extracted layout-picture test test-python test-rtl signoff pending check sim step-plot crossings clean

all: netlists rtl layout extracted

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# NETLISTS
# xschem needs $(HOME)/.xschem, or some runs exit 1 with no netlist.
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlists -N $*.spice $<
	@grep -qi '^\*\{0,2\} *\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LOGIC
# spice/phase_gen_cosim.spice runs build/rtl/phase_gen.vvp under Icarus through d_cosim.
rtl: $(patsubst rtl/%.sv,build/rtl/%.vvp,$(RTL))

build/rtl/%.vvp: rtl/%.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# LAYOUT
# Each layout/CELL.tcl holds draw_CELL; a cell that places others sources their scripts. Magic works in
# build/layout, and gds_marks.py adds the resistor marks that Magic does not write.
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/write.tcl layout/gds_marks.py $(filter-out layout/write.tcl,$(wildcard layout/*.tcl))
	@mkdir -p build/layout build/gds
	@rm -f build/gds/$*.raw.gds $@
	cd build/layout && CELL=$* GDS=../gds/$*.raw.gds LAYOUT_DIR=../../layout \
		timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/write.tcl < /dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	@grep '^$*: bounding box' build/layout/$*.log
	@test -s build/gds/$*.raw.gds || { echo "Magic wrote no GDS for $*"; exit 1; }
	$(PYTHON_EXE) layout/gds_marks.py build/gds/$*.raw.gds $@

# MERGED EXTRACTION
# The macro benches simulate the drawn channel with its parallel fingers merged into one device each,
# which runs their transients about four times faster than Magic's netlist of one device a finger.
extracted: build/extracted/fill_channel_merged.spice

build/extracted/fill_channel_merged.spice: build/gds/fill_channel.gds lemfill/merge_fingers.py lemfill/fingers.py $(NETLISTS)
	signoff extract signoff/fill_channel.toml fill_channel
	$(PYTHON) -m lemfill.merge_fingers build/extracted/fill_channel.spice $@

# The channel's picture for the datasheet, from the GDS that the layout target writes
layout-picture: build/gds/fill_channel.gds
	$(PYTHON_EXE) layout/picture.py $< doc/fill_channel_layout.png

# TESTS
test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: $(patsubst tests/%_tb.sv,build/rtl/%_tb.log,$(RTL_TESTS))

build/rtl/%_tb.log: tests/%_tb.sv rtl/%.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/$*_tb.vvp rtl/$*.sv $<
	vvp -n build/rtl/$*_tb.vvp > $@; status=$$?; cat $@; test $$status -eq 0
	@grep -q '^failures = 0$$' $@ && grep -q '^unknown_outputs = 0$$' $@ || { echo "$*: bench reports failures"; exit 1; }

# SIGN-OFF
signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: setup all test signoff pending

# MAIN JOB
sim: setup all
	signoff sim signoff/lemfill.toml settle --corner tt
	$(PYTHON) -m lemfill.settle build/signoff/lemfill.sim.settle/spec/settle/tt/buffer.txt --plot doc/settle_tt.png

# The step plot of the datasheet, from the step bench at tt
step-plot: all
	signoff sim signoff/lemfill.toml step --corner tt --out build/signoff/step-plot
	$(PYTHON) -m lemfill.step build/signoff/step-plot/spec/step/tt/step.txt --plot doc/step_tt.png

# CROSSINGS
# Each block's shortest bench and the macro's ac at the corners that sign-off skips; a record, not CI.
CROSSING_CORNERS := ff_hot_3v0,ss_cold_3v6,ss_cold_res_bcs,ff_hot_res_wcs
CROSSING_BENCHES := bias_start main_amp_ac integrator_ac cor_ota_dc level_shifter phases channel_gm ac

crossings: all
	signoff sim benches/records/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/signoff/crossings

clean:
	rm -rf build
