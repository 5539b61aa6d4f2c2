# ORFS design config of the KNIP row-cell block; knip.flow exports KNIP_CASE, KNIP_CELLS, KNIP_GDS.
export DESIGN_NAME     = knip_block
export DESIGN_NICKNAME = knip_block
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(KNIP_CASE)/block.v
export SDC_FILE        = $(KNIP_CASE)/block.sdc
# explicit floorplan: the platform's TopMetal PDN ring and straps need a core of at least ~54 um
export DIE_AREA        = 0 0 150 150
export CORE_AREA       = 20 20 130 130
export PLACE_DENSITY   = 0.65
export USE_FILL        = 1

KNIP_ROW_CELLS = tspc_dff tspc_div2
export ADDITIONAL_LEFS      = $(foreach c,$(KNIP_ROW_CELLS),$(KNIP_CELLS)/$(c)/$(c).lef)
export ADDITIONAL_GDS       = $(foreach c,$(KNIP_ROW_CELLS),$(KNIP_GDS)/$(c).gds)
export ADDITIONAL_TYP_LIBS  = $(foreach c,$(KNIP_ROW_CELLS),$(KNIP_CELLS)/$(c)/$(c).lib)
export ADDITIONAL_SLOW_LIBS = $(foreach c,$(KNIP_ROW_CELLS),$(KNIP_CELLS)/$(c)/$(c)_slow.lib)
# no fast-corner characterisation: the fast corner reuses the typical libraries
export ADDITIONAL_FAST_LIBS = $(ADDITIONAL_TYP_LIBS)
export DONT_USE_CELLS += $(KNIP_ROW_CELLS)
# No CTS dummy loads: a dummy inverter's output is wired to nothing, and knip.lvs counts a subcircuit
# pin that has no net in the layout as a mismatch (the kit's own summary would still say match).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
