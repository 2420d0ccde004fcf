export DESIGN_NAME = swarf_block
export PLATFORM    = ihp-sg13g2

PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))..)
BLOCK_HOME   := $(PROJECT_HOME)/block

# A netlist with every cell instantiated, so synthesis only copies it
export SYNTH_NETLIST_FILES = $(BLOCK_HOME)/swarf_block.v
export SDC_FILE            = $(BLOCK_HOME)/constraint.sdc

export WORK_HOME = $(PROJECT_HOME)/build/block
export NUM_CORES := $(shell nproc)

# OUR CELLS
# The site LEF comes first: a cell LEF read before it leaves the cell without its site,
# and detailed placement then fails (DPL-0036).
export ADDITIONAL_SITES    = SwarfDoubleSite
export ADDITIONAL_LEFS     = $(PROJECT_HOME)/lef/swarf_site.lef $(PROJECT_HOME)/lef/sw_bnd_inv_x8.lef
export ADDITIONAL_TYP_LIBS = $(PROJECT_HOME)/lib/swarf_typ_1p20V_25C.lib
export ADDITIONAL_GDS      = $(PROJECT_HOME)/build/gds/sw_bnd_inv_x8.gds

# The clock tree would otherwise take any cell named like a buffer, ours included.
export DONT_USE_CELLS += sw_bnd_*
export CTS_BUF_LIST    = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8

# Plain fill, because signoff's notes on block decks say the kit's decap cells can break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FLOORPLAN
# Eight double rows, because the platform's TopMetal2 straps do not fit in seven (PDN-0185)
export DIE_AREA  = 0 0 199.68 98.28
export CORE_AREA = 18.24 18.90 181.44 79.38

# HOOKS
export PRE_FLOORPLAN_TCL    = $(BLOCK_HOME)/pre_floorplan.tcl
export PRE_DETAIL_ROUTE_TCL = $(BLOCK_HOME)/pre_detail_route.tcl
