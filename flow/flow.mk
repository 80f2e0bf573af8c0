# make fragment, included by the Makefile: the logic (rtl/, top giquart_logic) through the kit's stock
# OpenROAD flow (ORFS, $FLOW_HOME) with flow/config.mk.
#   make flow                         the whole flow in build/flow, then the figures (bench/flow/flow.tcl)
#   make docs/plots/logic_layout.png  the routed block's picture from that run's 6_final.gds
# NUM_CORES: the flow's threads (by default bench/flow/flow.tcl's: the cores this process may use, nproc, up
# to three; it uses no more than nproc).
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/giquart_logic/base

.PHONY: flow

# The bench script runs the flow (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk, WORK_HOME =
# build/flow when SIGNOFF_DIR is unset), reads its final reports and prints the figures; it exits non-zero on
# a failed step or a missing report. SIGNOFF_DIR is cleared here so that make flow always writes build/flow.
flow:
	env -u SIGNOFF_DIR $(if $(NUM_CORES),NUM_CORES=$(NUM_CORES)) GIQUART_FLOW_IMAGES=1 tclsh bench/flow/flow.tcl

# The routed block: the flow's own final routing image (openroad's, from its final report step), scaled and
# labelled by bench/flow/plot_layout.py; the label names the run folder. Run make flow first: the picture is
# drawn from the last run, never rebuilt behind it.
FLOW_IMAGE := $(FLOW_WORK)/reports/sky130hd/giquart_logic/base/final_routing.webp.png
docs/plots/logic_layout.png: bench/flow/plot_layout.py
	@test -s $(FLOW_IMAGE) || { echo "logic_layout.png: no $(FLOW_IMAGE) (make flow first)" >&2; exit 1; }
	$(PY) bench/flow/plot_layout.py $(FLOW_IMAGE) $@ --width 480 \
	    --label "giquart_logic routed (ORFS sky130hd, openroad's final routing view), $(FLOW_WORK), $$(date -r $(FLOW_IMAGE) +%Y-%m-%d)"
