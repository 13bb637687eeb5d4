# TOWCAP: size, schematics, benches, layout, own checks, then sign-off.
#   make            everything, ending in `signoff run signoff/towcap.toml`
#   make test       the tool's tests, the own checks' tests, the fit check
# Each step is a target of its own; build/ holds everything made here.

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= python3
TCLSH ?= tclsh
TOWCAP := $(TCLSH) tool/towcap.tcl
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# xschem in batch: its own rc (the kit's plus the project's folders), and an
# undo store in memory so that several can start at once.
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CELLS := tc_div tc_cin tc_rect tc_shunt tc_bias tc_ea tc_ldo tc_creg
BENCHES := tb_div tb_rect tb_fe tb_bias tb_regdc tb_iq tb_loop tb_start

.PHONY: all sizes schematics netlists benches layout merged centroid guard-ring opcheck signoff test fit check-fit check-model study rect-study fe-study ldo-bode clean

all: signoff

# The tool writes sizes into xschem/*.sch by instance name and build/sizes.tcl.
sizes schematics: build/sizes.tcl
build/sizes.tcl: tool/*.tcl tool/data/subvt_fit.tcl tool/data/rect_study.tcl signoff/towcap.toml signoff/towcap.limits.toml
	$(TOWCAP) schematics

# Cell netlists for LVS and simulation: xschem writes the top level with its
# .subckt line commented out; the cell is wanted as a subcircuit.
netlists: $(CELLS:%=build/spice/%.spice)
build/spice/%.spice: xschem/%.sch build/sizes.tcl
	@mkdir -p build/spice $(HOME)/.xschem
	$(XSCHEM) -o build/spice -N $*.spice.raw $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' \
	    -e 's|^\*\* sch_path: .*|** netlisted by xschem from xschem/$*.sch (make netlists)|' \
	    build/spice/$*.spice.raw > $@
	rm -f build/spice/$*.spice.raw

# Bench decks are committed (signoff reads them); the absolute schematic path
# xschem writes is replaced so that the committed file is the same anywhere.
benches: $(BENCHES:%=benches/%.spice)
benches/%.spice: benches/%.sch xschem/*.sch xschem/*.sym build/sizes.tcl
	@mkdir -p build/benches $(HOME)/.xschem
	$(XSCHEM) -o build/benches -N $*.spice $<
	sed -e '1s|.*|* $*: netlisted by xschem from benches/$*.sch (make benches); do not edit|' \
	    -e 's|^\*\* s[cy][hm]_path: .*/\([a-z]*/[A-Za-z0-9_]*\.s[cy][hm]\)$$|** from \1|' \
	    build/benches/$*.spice > $@

# Magic draws each cell from build/sizes.tcl with the kit's device generators.
layout: $(CELLS:%=build/mag/%.mag)
build/mag/%.mag: layout/%.tcl layout/lib.tcl build/sizes.tcl
	@mkdir -p build/mag build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null

# The LDO places the error amplifier and the divider as they are drawn.
build/mag/tc_ldo.mag: build/mag/tc_ea.mag build/mag/tc_div.mag build/mag/tc_creg.mag
# The cells whose generator is layout/flat_cell.tcl's, parameterised, and
# tc_ldo, which reads its own devices through it.
build/mag/tc_bias.mag build/mag/tc_ea.mag build/mag/tc_ldo.mag: layout/flat_cell.tcl

# The netlists signoff simulates (architecture section 5, design review
# R24): Magic's extraction, one instance a finger, with identical parallel
# fingers merged into one instance with m by the tool. signoff/towcap.toml
# names build/merged/CELL.spice as the extracted netlist of every cell,
# through the var merged; emptying
# it here makes signoff extract run Magic rather than read the merged file
# back. Every cell is merged, so that its netlist is there to compare.
merged: $(CELLS:%=build/merged/%.spice)
.PRECIOUS: build/magic/%.spice
build/magic/%.spice: build/mag/%.mag build/spice/%.spice signoff/towcap.toml
	@mkdir -p build/magic
	signoff extract signoff/towcap.toml $* -D merged= -j 1 --to build/magic --out build/signoff/extract.$*
build/merged/%.spice: build/magic/%.spice tool/merge.tcl
	$(TOWCAP) merge $* --in $< --out $@

# Own layout check: the divider's units in common centroid, and the error
# amplifier's input pair (units tc_ea_unit_MP1 and tc_ea_unit_MP2).
centroid: build/mag/tc_div.mag build/mag/tc_ea.mag
	$(PYTHON_EXE) checks/centroid.py build/gds/tc_div.gds tc_div M1 M2 M3 M4 M5 M6
	$(PYTHON_EXE) checks/centroid.py build/gds/tc_ea.gds tc_ea MP1 MP2

# Own layout check: a closed p+ ring on Metal1, tied to VSS, round all of the
# rectifier (architecture sections 1 and 6).
guard-ring: build/mag/tc_rect.mag
	$(PYTHON_EXE) checks/guard_ring.py build/gds/tc_rect.gds tc_rect

# The tool's predicted operating points against .op of the schematic.
opcheck: build/spice/tc_div.spice
	$(TOWCAP) opcheck --netlist build/spice/tc_div.spice --corner all

signoff: sizes netlists benches layout merged centroid opcheck
	signoff run signoff/towcap.toml

# Refit the subthreshold parameters (commits tool/data/subvt_fit.tcl).
fit:
	$(TOWCAP) fit

check-fit:
	$(TOWCAP) check-fit

# The step-down model against ideal-diode ngspice transients at the mains
# (exit 1 on any miss); also signoff's [[fault]] model_whole_half_period.
check-model:
	$(TOWCAP) check-model

# The model study (docs/model-study.md): its table is printed, its rows go
# to build/model_study.csv, and docs/model_study_plot.py draws
# docs/model-study.png with matplotlib from a venv under build/ (PyPI).
STUDY_PY := build/venv/bin/python
$(STUDY_PY):
	$(PYTHON_EXE) -m venv build/venv
	build/venv/bin/pip install -q matplotlib
study: $(STUDY_PY)
	$(TOWCAP) study --csv build/model_study.csv
	$(STUDY_PY) docs/model_study_plot.py build/model_study.csv docs/model-study.png

# The rectifier study (docs/rectifier-study.md): every variant at every
# corner; writes its record tool/data/rect_study.tcl (committed, read by the
# sizing), build/rect_study.csv, and docs/rectifier-study.png through
# docs/rect_study_plot.py (matplotlib from the venv under build/).
rect-study: $(STUDY_PY)
	$(TOWCAP) rect-study --jobs 2
	$(STUDY_PY) docs/rect_study_plot.py build/rect_study.csv docs/rectifier-study.png

# The front end's start-up study (docs/front-end.md): the fe bench's deck
# from a cold start at ss_cold, tt and ff_hot, its figures printed and its
# waves drawn into docs/front-end.png by docs/front_end_plot.py.
fe-study: $(STUDY_PY) benches/tb_fe.spice
	$(TOWCAP) fe-study --jobs 2
	$(STUDY_PY) docs/front_end_plot.py build/fe_study docs/front-end.png

# Bode plots of the LDO's loop gain at the worst margin's point (docs/ldo.md),
# drawn by docs/ldo_bode_plot.py from its own ngspice runs of the merged
# extraction.
ldo-bode: $(STUDY_PY) build/merged/tc_ldo.spice
	$(STUDY_PY) docs/ldo_bode_plot.py build/ldo_bode docs/ldo-bode.png ss_cold 3.6 merged 0 10e-9 30e-6

test:
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
