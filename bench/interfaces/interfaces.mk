# What giquart needs from its surroundings (docs/interfaces.md, "What giquart needs from its surroundings"):
# make targets, not CI. Each writes under IFACE (build/iface) and prints its figures; none edits a document.
#   make iface-model       the model bench at slow (signoff sim ... model), the run whose block runs the others reuse
#   make clk-jitter        the margin in the loop that ships against the sampling instants' random jitter (model)
#   make clk-skew          the rotator table with PH2 delayed, its INL and the margin (extracted rotator, model)
#   make clk-duty          the rotator table with the pair PH0/PH4 off 180 degrees, likewise
#   make ph-load           each PH net's load (gates, extraction, an .ac of the extracted rotator's pins)
#   make sens-scaled       the margin and error rate against the transmitter's swing, the pads' pulse scaled (model)
#   make sens-frontend     the front-end run again at SENS_VPPD, its params and their margin (model)
#   make lane-sens         the transistor lane at slow at SENS_VPPD on those params (about 40 minutes on one core)
#   make return-loss       the pads' differential and common-mode return loss at tt, slow and fast, and its plot
# MODEL_RUN names a model bench's run folder at slow (read only); by default iface-model's. The recorded figures
# took the clean-clone CI run's model bench at slow in its place (docs/interfaces.md says which).
IFACE ?= build/iface
MODEL_RUN ?= $(IFACE)/model_slow/spec/model/slow
IFACE_OFFSETS ?= 0:0
IFACE_RJ := 2 2.5 2.75 3 4 5 6
IFACE_SKEW := 0 5 10 20 40 60
IFACE_DUTY := 5 10 15 17.5 20
IFACE_VPPD := 1.45 1.0 0.7 0.4 0.3 0.2 0.15 0.1 0.05 0.04 0.035 0.03 0.02
SENS_VPPD ?= 0.035
IFACE_MARGIN = $(PY) bench/interfaces/ship_margin.py --offsets $(IFACE_OFFSETS)

.PHONY: iface-need-run iface-model clk-jitter clk-skew clk-duty ph-load sens-scaled sens-frontend lane-sens return-loss

iface-model: venv layout
	@test ! -e $(IFACE)/model_slow || { echo "make $@: $(IFACE)/model_slow exists: remove it first" >&2; exit 1; }
	$(SIM) model --corner slow --out $(IFACE)/model_slow -j 1

iface-need-run:
	@test -f $(MODEL_RUN)/params.json -a -f $(MODEL_RUN)/cells.spice || \
	    { echo "no model bench run at $(MODEL_RUN): make iface-model, or MODEL_RUN=a model bench's run folder at slow" >&2; exit 1; }

clk-jitter: venv iface-need-run
	@mkdir -p $(IFACE)/jitter
	@for rj in $(IFACE_RJ); do \
	    $(IFACE_MARGIN) $(MODEL_RUN)/params.json --rj-ps $$rj --label "random jitter $$rj ps rms" \
	        --out $(IFACE)/jitter/rj$$rj.json || exit 1; done

clk-skew: venv iface-need-run
	@for d in $(IFACE_SKEW); do \
	    $(PY) bench/interfaces/clk_table.py --from $(MODEL_RUN) --out $(IFACE)/tab_delay_PH2_$$d --delay PH2:$$d || exit 1; \
	    $(IFACE_MARGIN) $(IFACE)/tab_delay_PH2_$$d/params.json --label "PH2 delayed $$d ps" \
	        --out $(IFACE)/tab_delay_PH2_$$d/margin.json || exit 1; done

clk-duty: venv iface-need-run
	@for d in $(IFACE_DUTY); do \
	    $(PY) bench/interfaces/clk_table.py --from $(MODEL_RUN) --out $(IFACE)/tab_duty_PH0_$$d --duty PH0:$$d || exit 1; \
	    $(IFACE_MARGIN) $(IFACE)/tab_duty_PH0_$$d/params.json --label "PH0/PH4 off 180 degrees by $$d ps" \
	        --out $(IFACE)/tab_duty_PH0_$$d/margin.json || exit 1; done

ph-load: venv iface-need-run
	$(PY) bench/interfaces/ph_load.py --from $(MODEL_RUN) --out $(IFACE)/ph_load

sens-scaled: venv iface-need-run
	@mkdir -p $(IFACE)/sens_scaled
	@for v in $(IFACE_VPPD); do \
	    $(IFACE_MARGIN) $(MODEL_RUN)/params.json --vppd $$v --label "pads' pulse scaled to $$v Vppd" \
	        --out $(IFACE)/sens_scaled/v$$v.json || exit 1; done

sens-frontend: venv iface-need-run
	$(PY) bench/interfaces/clk_table.py --from $(MODEL_RUN) --out $(IFACE)/fe_$(SENS_VPPD) --vppd $(SENS_VPPD)
	$(IFACE_MARGIN) $(IFACE)/fe_$(SENS_VPPD)/params.json --label "front end run at $(SENS_VPPD) Vppd" \
	    --out $(IFACE)/fe_$(SENS_VPPD)/margin.json

# The lane at slow at the swing SENS_VPPD (GIQUART_TX_VPPD, bench/lane.tcl), on the params that sens-frontend made at
# that swing (GIQUART_PARAMS: the model bench does not run). signoff's rows judge the bench's own swing: the lane's
# figures are read from its command.log.
lane-sens: venv layout
	@test -f $(IFACE)/fe_$(SENS_VPPD)/params.json || { echo "make $@: no $(IFACE)/fe_$(SENS_VPPD)/params.json: make sens-frontend" >&2; exit 1; }
	@test ! -e $(IFACE)/lane_sens_$(SENS_VPPD) || { echo "make $@: $(IFACE)/lane_sens_$(SENS_VPPD) exists" >&2; exit 1; }
	-GIQUART_TX_VPPD=$(SENS_VPPD) GIQUART_PARAMS=$(IFACE)/fe_$(SENS_VPPD)/params.json \
	    $(SIM) lane --corner slow --out $(IFACE)/lane_sens_$(SENS_VPPD) -j 1
	@log=$(IFACE)/lane_sens_$(SENS_VPPD)/spec/lane/slow/command.log; test -s $$log || { echo "make $@: no $$log" >&2; exit 1; }; \
	    grep -E '^(# knob|bits_checked|bit_errors|eye_width_ui|eye_width_20mv_ui|model_margin_ui|transistor_margin_ui|margin_error_pct|lane_code|lane_offset) ' $$log; \
	    grep -q '^bits_checked = ' $$log || { echo "make $@: the lane printed no bits_checked" >&2; exit 1; }

return-loss: venv
	$(PY) bench/interfaces/return_loss.py --out $(IFACE)/rl --plot docs/plots/return_loss.png
