# install and uninstall only copy the package, so they need neither the kit
# nor a working char/
PACKAGE_ONLY := $(if $(MAKECMDGOALS),$(if $(filter-out install uninstall,$(MAKECMDGOALS)),,yes))

ifndef PACKAGE_ONLY
ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds sky130A)
endif
CELLS := $(shell tclsh char/char.tcl cells)
LOGIC_CELLS := $(shell tclsh char/char.tcl logic)
ifeq ($(strip $(CELLS)),)
$(error tclsh char/char.tcl cells listed no cell; check that tclsh runs and the recipes load)
endif
endif
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD = build
CORNERS ?= tt ss
JOBS ?= $(shell nproc)

# Each search of a flip-flop starts from the committed result of its last
# run; SEEDS= runs every search from its window instead.
SEEDS ?= lib/seeds

# The longest jobs go first, so that a short one fills the last gap
TABLES = $(foreach cell,$(LOGIC_CELLS),$(foreach corner,$(CORNERS),$(BUILD)/char/$(corner)/$(cell)/reduced.tcl))
CHAR_SOURCES = $(wildcard char/*.tcl) $(wildcard tcl/nivora/*.tcl tcl/nivora/cells/*.tcl)

.PHONY: all views mh extract sim tables block lib seeds test tau-report energy-report mh-table install uninstall clean

# Each step needs the one before, so they run in turn even under make -j
all:
	$(MAKE) views
	$(MAKE) extract
	$(MAKE) sim
	$(MAKE) block

views:
	$(MAGIC) scripts/views.tcl < /dev/null
	@test -s $(BUILD)/nivora_site.lef
	$(MAKE) mh

# The mh_dfxtp_1 candidates' netlists, plain and with the estimated parasitics
# of their planned layouts, which signoff simulates until the cell is drawn
mh:
	tclsh studies/mh/write.tcl $(BUILD)/mh

extract:
	signoff extract signoff/nivora.toml $(addprefix nivora__,$(CELLS))

# CHARACTERISATION
# One ngspice job a cell and corner, JOBS at a time
sim:
	$(MAKE) -j$(JOBS) tables
	@for corner in $(CORNERS); do tclsh char/char.tcl library $$corner || exit 1; done
	@case " $(CORNERS) " in \
	    *" tt "*) tclsh char/char.tcl specify tt ;; \
	    *) echo "make sim: Verilog delays not written, because tt is not among CORNERS" ;; \
	esac
	@for corner in $(CORNERS); do tclsh char/crosscheck.tcl $$corner || exit 1; done

tables: $(TABLES)

.SECONDEXPANSION:
$(BUILD)/char/%/reduced.tcl: $(BUILD)/extracted/nivora__$$(notdir $$*).spice $(CHAR_SOURCES) \
		$$(if $(SEEDS),$$(wildcard $(SEEDS)/$$*.txt))
	@tclsh char/char.tcl run $(notdir $*) $(patsubst %/,%,$(dir $*)) $(if $(SEEDS),$(SEEDS)/$*.txt)

# BLOCK
# OpenROAD-flow-scripts on a platform assembled from build/; MAKEFLAGS is
# cleared because the flow gives CORNERS and other names its own meaning.
FLOW_WORK = $(CURDIR)/$(BUILD)/block-flow
KIT_LAYERS = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
FLOW_RESULTS = $(FLOW_WORK)/results/nivora/nivora_block/base
FLOW = env MAKEFLAGS= MAKELEVEL= $(MAKE) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk NIVORA_ROOT=$(CURDIR) \
	PLATFORM_DIR=$(CURDIR)/$(BUILD)/platform/nivora WORK_HOME=$(FLOW_WORK) \
	NUM_CORES=$(shell nproc)

block:
	@test -n "$(FLOW_HOME)" || { echo "make block: FLOW_HOME must point at OpenROAD-flow-scripts' flow folder"; exit 1; }
	tclsh block/platform.tcl $(BUILD)
	BUILD=$(BUILD) $(MAGIC) block/gds.tcl < /dev/null
	rm -rf $(FLOW_WORK) $(BUILD)/block
	$(FLOW)
	mkdir -p $(BUILD)/block
	cp $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.v $(BUILD)/block/
	tclsh block/instances.tcl block/nivora_block.v $(BUILD)/block/6_final.v
	klayout -zz -rd gds=$(BUILD)/block/6_final.gds -rd lyp=$(KIT_LAYERS) -r block/layers.py
	klayout -zz -rd gds=$(BUILD)/block/6_final.gds -rd lyp=$(BUILD)/platform/nivora/sky130hd.lyp \
		-rd png=$(BUILD)/block/nivora_block.png -r block/picture.py
	@echo "make block: $(BUILD)/block/6_final.gds, picture in $(BUILD)/block/nivora_block.png"

# Refresh the committed views from a fresh build. The flip-flops run twice:
# first with no seeds, then from the first run's results as CI will, and the
# second run must find every result again.
lib: views
	$(MAKE) extract
	rm -rf $(BUILD)/char
	$(MAKE) sim CORNERS="tt ss" SEEDS=
	$(MAKE) seeds
	$(MAKE) sim CORNERS="tt ss" SEEDS=lib/seeds
	for seeds in $(BUILD)/char/*/*/seeds.txt; do \
	    cmp $$seeds lib/seeds/$$(basename $$(dirname $$(dirname $$seeds)))/$$(basename $$(dirname $$seeds)).txt \
	        || { echo "make lib: $$seeds differs from the run without seeds, so a verdict depends on the offsets tried before it"; exit 1; }; done
	cp $(BUILD)/nivora_site.lef $(BUILD)/nivora__*.lef lib/lef/
	cp $(BUILD)/nivora__*.cdl lib/cdl/
	cp $(BUILD)/nivora__*.v lib/verilog/
	cp $(BUILD)/liberty/*.lib lib/liberty/

seeds:
	for seeds in $(BUILD)/char/*/*/seeds.txt; do \
	    corner=$$(basename $$(dirname $$(dirname $$seeds))); mkdir -p lib/seeds/$$corner; \
	    cp $$seeds lib/seeds/$$corner/$$(basename $$(dirname $$seeds)).txt; done

# The plots of the studies are drawn with matplotlib, which the machine
# lacks, so it goes into a virtual environment of its own from PyPI
PLOT_VENV = $(BUILD)/venv
PLOT_PYTHON = $(PLOT_VENV)/bin/python

$(PLOT_PYTHON):
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib

test: $(PLOT_PYTHON)
	PLOT_PYTHON=$(abspath $(PLOT_PYTHON)) $(MAGIC) tests/all.tcl < /dev/null

# STUDIES
# signoff run holds the benches to the specification's rows; each target here
# runs one bench alone and rewrites its report from that run. The report names
# the commit, with -dirty for a tree with changes not yet committed.
TAU_COMMAND = signoff sim signoff/nivora.toml tau --corner tt
TAU_RUN = $(BUILD)/signoff/nivora.sim.tau/spec/tau/tt
ENERGY_COMMAND = signoff sim signoff/nivora.toml energy --corner tt
ENERGY_RUN = $(BUILD)/signoff/nivora.sim.energy/spec/energy/tt

# signoff sim exits with 1 while the rows of mh_dfxtp_1 have no figure, so
# its status is not taken; each report fails by itself when its bench left no
# figures in the run's folder.
tau-report: $(PLOT_PYTHON)
	rm -rf $(TAU_RUN)
	-$(TAU_COMMAND)
	tclsh studies/tau/report.tcl $(TAU_RUN) "$$(git describe --always --dirty)" "$(TAU_COMMAND)"
	$(PLOT_PYTHON) studies/tau/plot.py $(TAU_RUN) reports/tau.png

# Every candidate and both calibration cells through the tau and energy
# benches, capture at tt and ss, and the table. The calibration needs the kit
# cell's extraction.
MH_RUNS = $(BUILD)/mh-runs
mh-table:
	signoff extract signoff/nivora.toml nivora__dfxtp_1 sky130_fd_sc_hd__dfxtp_1
	$(MAKE) mh
	rm -rf $(MH_RUNS)
	tclsh studies/mh/table.tcl run $(MH_RUNS)
	tclsh studies/mh/table.tcl report $(MH_RUNS) "$$(git describe --always --dirty)" "make mh-table" reports/mh_candidates.md

energy-report: $(PLOT_PYTHON)
	rm -rf $(ENERGY_RUN)
	-$(ENERGY_COMMAND)
	tclsh studies/energy/report.tcl $(ENERGY_RUN) "$$(git describe --always --dirty)" "$(ENERGY_COMMAND)"
	$(PLOT_PYTHON) studies/energy/plot.py $(ENERGY_RUN) reports/energy.png

# INSTALL
# PREFIX must be a folder on the auto_path of Magic's Tcl, or on TCLLIBPATH.
# It is set with = so that a PREFIX exported by another tool is not taken.
PREFIX = /usr/local/share/tcltk
PACKAGE_DIR = $(DESTDIR)$(PREFIX)/nivora
PACKAGE_FILES := $(patsubst tcl/nivora/%,%,$(wildcard tcl/nivora/*.tcl tcl/nivora/cells/*.tcl))

# A recipe left from an older install would be loaded with the others, so
# install names every recipe there that the package lacks.
install:
	install -d "$(PACKAGE_DIR)/cells"
	for file in $(PACKAGE_FILES); do install -m 644 "tcl/nivora/$$file" "$(PACKAGE_DIR)/$$file" || exit 1; done
	@for recipe in "$(PACKAGE_DIR)"/cells/*.tcl; do \
	    test -e "tcl/nivora/cells/$${recipe##*/}" || echo "make install: $$recipe is not in this package but will load with it; remove it if it is stale"; \
	done
	@echo "make install: package nivora in $(PACKAGE_DIR)"

# Only the files install wrote are removed, so anything else kept in the
# folder stays.
uninstall:
	for file in $(PACKAGE_FILES); do rm -f "$(PACKAGE_DIR)/$$file" || exit 1; done
	@for folder in "$(PACKAGE_DIR)/cells" "$(PACKAGE_DIR)"; do \
	    if [ -d "$$folder" ] && [ -n "$$(ls -A "$$folder")" ]; then \
	        echo "make uninstall: $$folder kept, because it holds files install did not write"; \
	    elif [ -d "$$folder" ]; then \
	        rmdir "$$folder" || exit 1; \
	    fi; \
	done

clean:
	rm -rf $(BUILD)
