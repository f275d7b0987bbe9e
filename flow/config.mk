export PLATFORM         = asap7
export DESIGN_NAME      = dahchord_top
export DESIGN_NICKNAME  = dahchord_top

export VERILOG_FILES    = $(sort $(wildcard $(DAHCHORD_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE         = $(DAHCHORD_ROOT)/flow/dahchord_top.sdc

# The kit's half adder has a timing arc from an output pin, and the hold repair after the tree stops
# on it (ODB-1200): map adders to plain gates instead.
export ADDER_MAP_FILE   =

# Synthesis maps to RVT cells, and timing repair may swap in SLVT ones.
export ASAP7_USE_VT     = RVT SLVT

# Synthesis maps to the slow library; the placer and router repair against slow and fast together.
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# The floorplan's setup repair would chase the unbuffered reset and enable nets, which placement
# buffers anyway: remove the synthesis buffers instead.
export REMOVE_ABC_BUFFERS = 1

# The tree is built of SLVT buffers: its insertion delay comes straight off the TX nibbles' 200 ps
# launch-to-valid budget.
export CTS_BUF_LIST     = BUFx4_ASAP7_75t_SL BUFx8_ASAP7_75t_SL BUFx12_ASAP7_75t_SL

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 10
export SKIP_LAST_GASP   = 1

# The SDC is read again after the tree is built, before the repair; SDC_FILE is unset by then.
export PRE_CTS_TCL      = $(DAHCHORD_ROOT)/flow/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(DAHCHORD_ROOT)/flow/post_cts.tcl
export DAHCHORD_SDC     = $(DAHCHORD_ROOT)/flow/dahchord_top.sdc
