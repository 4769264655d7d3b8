export DESIGN_NAME = nivora_block
export PLATFORM = nivora
export PLATFORM_DIR = $(NIVORA_ROOT)/build/platform/nivora

# Synthesis would fold the inverter chain away, so the flow takes the
# structural netlist as it stands
export SYNTH_NETLIST_FILES = $(NIVORA_ROOT)/block/nivora_block.v
export VERILOG_FILES = $(NIVORA_ROOT)/block/nivora_block.v
export SDC_FILE = $(NIVORA_ROOT)/block/nivora_block.sdc

# 16 rows of 115 sites, with room for a met4 and a met5 strap pair
export DIE_AREA = 0 0 64.8 66.6
export CORE_AREA = 4.8 6.66 60.0 59.94
export PLACE_DENSITY = 0.45

# Every port of the block is a test point, so it keeps no buffer
export DONT_BUFFER_PORTS = 1

export OR_SEED = 7
