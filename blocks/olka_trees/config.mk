# OLKA routed block on the flow's ihp-sg13g2 platform, with our views added
export DESIGN_NAME     = olka_trees
export DESIGN_NICKNAME = olka_trees
export PLATFORM        = ihp-sg13g2

export OLKA_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/../..)
OLKA_CELLS = olka_c2_wk_1 olka_c2_maj_1 olka_c2sk_1 olka_skfoot_4 olka_ac2_wk_1 olka_c2_cfb_1 olka_c2r_wk_1

export VERILOG_FILES = $(OLKA_ROOT)/blocks/olka_trees/olka_trees.v
export SDC_FILE      = $(OLKA_ROOT)/blocks/olka_trees/olka_trees.sdc

export ADDITIONAL_LEFS      = $(foreach cell,$(OLKA_CELLS),$(OLKA_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(OLKA_CELLS),$(OLKA_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS  = $(OLKA_ROOT)/lib/olka_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(OLKA_ROOT)/lib/olka_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(OLKA_ROOT)/lib/olka_fast_1p32V_m40C.lib

# The resizer never picks our cells, and never touches the ones placed
export DONT_USE_CELLS += $(OLKA_CELLS)
export PRE_FLOORPLAN_TCL = $(OLKA_ROOT)/blocks/olka_trees/preserve.tcl

# The platform's power grid needs a core of about 100 um, 20 um inside the die
export DIE_AREA  = 0 0 220 220
export CORE_AREA = 20 20 200 200

# Fill cells alone: the decap cells break M1.b beside some neighbours
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
export PLACE_DENSITY = 0.60
