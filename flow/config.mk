export DESIGN_NAME     = sikor_logic
export DESIGN_NICKNAME = sikor_logic
export PLATFORM        = ihp-sg13g2

export SIKOR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# SOURCES
# The list is read from rtl/rtl.mk, which the simulation benches share.
RTL_SOURCES := $(shell sed -n '/^RTL_SOURCES/,/[^\\]$$/p' $(SIKOR_ROOT)/rtl/rtl.mk | sed 's/^RTL_SOURCES *:=//; s/\\//g')
export VERILOG_FILES      = $(addprefix $(SIKOR_ROOT)/,$(RTL_SOURCES))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SIKOR_ROOT)/flow/sikor_logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 8333

# The trim table's squares sit on a one-cycle ph0 path (count_mid to trim). With the default
# multipliers it missed by 0.6 ns at the slow corner after global route, so Booth
# multipliers are used.
export SYNTH_ARGS = -booth

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# CORNERS
# The stock flow repairs one corner unless both Liberty corners are loaded.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.10

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too, so leaves are clustered by 8 and the
# root gets buffers along its run. The divider tree's upper branches are shorter than 100 um,
# so a longer distance left its root driving 16 cluster buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# Left to itself the tree builder picks sg13g2_buf_16 throughout, which spent about half of
# the logic's power. Clusters of 8 need no more than a buf_4.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# ROUTING
# The platform's tracks miss the cell grid. These follow the cells' own pitches.
export MAKE_TRACKS   = $(SIKOR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SIKOR_ROOT)/flow/fastroute.tcl

# FILL
# Decap cells are left out because they break the routing rules when placed before detailed route.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
