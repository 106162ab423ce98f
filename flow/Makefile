# obtick block flow: `make -C flow` runs ORFS ($FLOW_HOME, platform ihp-sg13g2) on
# tests/cases/obtick_block.v, then kit DRC, kit LVS (deep) and OpenSTA typ/slow (obtick/flow.py).
# Outputs go to WORK (default: $OBTICK_FLOW_WORK, else obtick_flow_<hash> in the system temp dir),
# never inside the repo or under $FLOW_HOME.
#   make -C flow                  whole flow, summary printed, rc!=0 on any failure
#   make -C flow gen              regenerate the block Verilog and SDC from the cell list
#   make -C flow NUM_CORES=2 WORK=$TMPDIR/my_flow LIB_DIR=../lib
PY        ?= python3
NUM_CORES ?=
WORK      ?=
LIB_DIR   ?=
OBTICK    = cd .. && $(PY) -c "import sys; from obtick.cli import main; sys.exit(main())"

ARGS = $(if $(NUM_CORES),--cores $(NUM_CORES)) $(if $(WORK),--work $(abspath $(WORK))) \
       $(if $(LIB_DIR),--lib-dir $(abspath $(LIB_DIR)))

.PHONY: all flow gen check-gen plan
all: flow

flow:
	$(OBTICK) flow run $(ARGS)

gen:
	$(OBTICK) flow gen

check-gen:
	$(OBTICK) flow gen --check

plan:
	$(OBTICK) flow plan
