# Laidra decode: stock OpenROAD flow settings (platform sky130hd)
# flow/run.sh sets LAIDRA_ROOT (the project) and WORK_HOME (the run's folder).
export DESIGN_NAME = laidra_decode
export DESIGN_NICKNAME = laidra_decode
export PLATFORM = sky130hd

export VERILOG_FILES = $(LAIDRA_ROOT)/rtl/laidra_decode.sv
export SDC_FILE = $(LAIDRA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, timed and repaired together: the kit's slow Liberty at 1.60 V, 100 C
# and fast at 1.95 V, -40 C bracket the cell's 1.62 to 1.98 V and 0 to 70 C
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# a few cells: a small fixed floorplan, wide enough for the power stripes and seven pins
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.5

# no buffers on the ports: the decode sits inside the cell beside its pre-driver, and seven
# port buffers would multiply its leakage about five times (Liberty at tt: 40 nW against 8 nW)
export DONT_BUFFER_PORTS = 1

export NUM_CORES = 2
export OR_SEED = 1
