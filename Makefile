ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds sky130A)
endif
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD = build
CORNERS ?= tt ss
JOBS ?= $(shell nproc)

CELLS := $(shell tclsh char/char.tcl cells)
LOGIC_CELLS := $(shell tclsh char/char.tcl logic)
ifeq ($(strip $(CELLS)),)
$(error tclsh char/char.tcl cells listed no cell; check that tclsh runs and the recipes load)
endif
TABLES = $(foreach corner,$(CORNERS),$(foreach cell,$(LOGIC_CELLS),$(BUILD)/char/$(corner)/$(cell)/reduced.tcl))
CHAR_SOURCES = $(wildcard char/*.tcl) $(wildcard tcl/nivora/*.tcl tcl/nivora/cells/*.tcl)

.PHONY: views extract sim tables lib test clean

views:
	$(MAGIC) scripts/views.tcl < /dev/null
	@test -s $(BUILD)/nivora_site.lef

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
$(BUILD)/char/%/reduced.tcl: $(BUILD)/extracted/nivora__$$(notdir $$*).spice $(CHAR_SOURCES)
	@tclsh char/char.tcl run $(notdir $*) $(patsubst %/,%,$(dir $*))

# Refresh the committed views from a fresh build
lib: views
	$(MAKE) extract
	$(MAKE) sim CORNERS="tt ss"
	cp $(BUILD)/nivora_site.lef $(BUILD)/nivora__*.lef lib/lef/
	cp $(BUILD)/nivora__*.cdl lib/cdl/
	cp $(BUILD)/nivora__*.v lib/verilog/
	cp $(BUILD)/liberty/*.lib lib/liberty/

test:
	$(MAGIC) tests/all.tcl < /dev/null

clean:
	rm -rf $(BUILD)
