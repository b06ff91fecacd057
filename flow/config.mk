export DESIGN_NAME = ligclk_logic
export DESIGN_NICKNAME = ligclk_logic
export PLATFORM = sky130hd

FLOW_SOURCES := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCES)/../rtl/*.sv))
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc
export LIGCLK_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# The kit's full adders chained the filter's sums at 0.7 to 1.1 ns a bit at
# the slow corner. Left to ABC, the adders are mapped for speed.
export ADDER_MAP_FILE :=

# CORNERS
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The tree is repaired once the SDC has been read again with the tree's latencies.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4

# PLACEMENT
# Padding spreads the small cells so that the router reaches their met1 pins.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PLACE_DENSITY_LB_ADDON = 0.2

# CLOCK TREE
# The tree builder picks the kit's largest clock buffer by itself, and at 50 MHz its 16-drive cells cost more
# power than they save in delay.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# ROUTING
# The global router fills met1 and met2 first and leaves met3 and met4 almost empty. With less of met1 and met2
# offered, more wires go up, and fewer of them meet the cells' pins on met1.
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl
# Diodes go in after global routing a second time, with a 30 % margin on the antenna ratios. The stock repair
# after detailed routing still runs wherever the router's own check finds a net.
export POST_GLOBAL_ROUTE_TCL = $(FLOW_SOURCES)/post_grt.tcl

# flow/report.py times the routed design in sessions of its own.
export SKIP_REPORT_METRICS = 1
