# ------------------------------------------------------------------------
# Makefile
# Views, netlists, layouts and sign-off of the mirrors
# ------------------------------------------------------------------------

DESIGNS   := rgc_mirror_10u rgc_mirror_100u
SIGNOFF   ?= signoff
TCLSH     ?= tclsh
PYTHON_EXE ?= python3

export PDK := ihp-sg13g2
TECH       := $(PDK_ROOT)/$(PDK)/libs.tech
MAGICRC    := $(TECH)/magic/ihp-sg13g2.magicrc
XSCHEMRC   := $(TECH)/xschem/xschemrc

SIZE_TOOL  := tool/rgcsize $(addprefix tool/,corners.tcl design.tcl jobs.tcl tables.tcl \
              sweep.tcl size.tcl predict.tcl sigma.tcl sizes_file.tcl)
EMIT_TOOL  := tool/rgcsize tool/design.tcl $(wildcard tool/emit*.tcl)
LAYOUT_TOOL := tool/layout_library.tcl tool/match.tcl

.PHONY: all tables tables-study sizes emit netlist gds rules signoff views gradient check clean
.DELETE_ON_ERROR:

all: signoff

# ---------------------------------------------------------------- tables

TABLE_CORNERS := tt ss_hot ff_cold ss_cold ff_hot
STUDY_CORNERS := sf fs

build/tables/stamp: tool/tables.tcl tool/jobs.tcl tool/corners.tcl
	$(TCLSH) tool/rgcsize tables --corners "$(TABLE_CORNERS)" --out build/tables

tables: build/tables/stamp

# The study tables keep their own folder and stamp, so building them never
# invalidates the sign-off set.
tables-study:
	$(TCLSH) tool/rgcsize tables --corners "$(STUDY_CORNERS)" --out build/tables-study

# ---------------------------------------------------------------- sizes

build/views/%/sizes.tcl: designs/%.tcl build/tables/stamp $(SIZE_TOOL)
	$(TCLSH) tool/rgcsize size $*

sizes: $(DESIGNS:%=build/views/%/sizes.tcl)

# ---------------------------------------------------------------- emit

build/views/%/stamp: build/views/%/sizes.tcl $(EMIT_TOOL)
	$(TCLSH) tool/rgcsize emit $*
	touch $@

emit: $(DESIGNS:%=build/views/%/stamp)

# ---------------------------------------------------------------- netlist

build/netlist/%.spice: build/views/%/stamp
	@mkdir -p build/netlist $(HOME)/.xschem
	cp $(XSCHEMRC) build/netlist/xschemrc
	cd build/views/$* && xschem -n -s -q -x --rcfile ../../netlist/xschemrc \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o ../../netlist --netlist_filename $*.spice $*.sch
	@if grep -q 'IS MISSING' $@; then echo "xschem left out a device of $*" >&2; rm -f $@; exit 1; fi
	@grep -q "^\.subckt $* IN OUT VDD VSS$$" $@ || { echo "no subcircuit $* in $@" >&2; rm -f $@; exit 1; }

netlist: $(DESIGNS:%=build/netlist/%.spice)

# ---------------------------------------------------------------- layout

build/gds/%.gds: build/views/%/stamp $(LAYOUT_TOOL)
	@mkdir -p build/gds/$*
	cd build/gds/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../views/$*/layout.tcl < /dev/null > magic.log 2>&1 \
	    || { tail -n 30 magic.log; exit 1; }
	test -s build/gds/$*/$*.gds
	$(TCLSH) tool/rgcsize match $* --table build/gds/$*/match.txt
	cp build/gds/$*/match.txt build/views/$*/match.txt
	cp build/gds/$*/$*.gds $@

gds: $(DESIGNS:%=build/gds/%.gds)

# ---------------------------------------------------------------- own rules

# Every script runs on every layout before the target fails, so all the
# figures are printed. A script exits 1 on a violation and 2 when it
# cannot run.
RULES := lu_b wide_spacing

rules: gds
	@status=0; \
	for design in $(DESIGNS); do \
	    for rule in $(RULES); do \
	        echo "rules/$$rule.py on $$design"; \
	        $(PYTHON_EXE) rules/$$rule.py build/gds/$$design.gds $$design || status=1; \
	    done; \
	done; \
	exit $$status

# ---------------------------------------------------------------- sign-off

signoff: netlist gds rules
	@for design in $(DESIGNS); do \
	    $(SIGNOFF) run signoff/$$design.toml || exit 1; \
	done

# ---------------------------------------------------------------- views

views: emit gds
	@for design in $(DESIGNS); do \
	    built=build/views/$$design; \
	    mkdir -p xschem benches/$$design layout designs/$$design; \
	    cp $$built/$$design.sch $$built/$$design.sym xschem/; \
	    cp $$built/benches/*.sp benches/$$design/; \
	    cp $$built/layout.tcl layout/$$design.tcl; \
	    cp $$built/match.txt layout/$$design.match.txt; \
	    cp $$built/sizes.tcl designs/$$design/sizes.tcl; \
	done

# ---------------------------------------------------------------- studies

# Ratio and offset under a V_TH gradient, on the netlist that the last
# signoff run extracted
gradient:
	@mkdir -p build/gradient
	@for design in $(DESIGNS); do \
	    cells=build/signoff/$$design/cells/$$design; \
	    $(TCLSH) study/gradient.tcl --ext $$cells/flat.ext --flat $$cells/flat.spice \
	        --netlist build/signoff/$$design/netlists/$$design.spice --cell $$design \
	        --out build/gradient/$$design > build/gradient/$$design.txt || exit 1; \
	    cat build/gradient/$$design.txt; \
	done

# ---------------------------------------------------------------- tests

check:
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
