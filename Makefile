# giquart: make venv | build | layout | fw | fw-test | test | flow | bringup | bringup-modes | lane | lane-hr | lane-fr | lane-slow | lane-fast | rtl-check | logic | logic-reset | logic-long | logic-power | jtol | jtol-plot | model-long | plots | plots-ci | signoff | iface-model | clk-jitter | clk-skew | clk-duty | ph-load | sens-scaled | sens-frontend | lane-sens | return-loss (bench/interfaces/interfaces.mk)
PY := .venv/bin/python
SIM := signoff sim signoff/giquart.toml

.PHONY: plots-ci venv build layout test lane lane-hr lane-fr rtl-check logic logic-reset logic-long plots signoff clean lane-cm rotator-mismatch rotator-mismatch-track logic-power jtol jtol-plot model-long

venv: .venv/.installed
.venv/.installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# The circuits are SPICE, read as they are by ngspice; the logic is built by Yosys and Icarus; the rotator's
# layout by Magic from its script.
build: venv rtl-check layout

# The rotator drawn: Magic runs layout/rotator.tcl in batch and writes build/gds/rotator.gds (a build
# product, never committed); signoff extracts and checks it.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/gds/rotator.gds build/gds/sa_sampler.gds
build/gds/rotator.gds: layout/rotator.tcl
	@test -n "$(PDK_ROOT)" || { echo "make layout: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/gds
	$(MAGIC) layout/rotator.tcl </dev/null > build/gds/rotator.log 2>&1 || { tail -30 build/gds/rotator.log; exit 1; }
	@test -s $@ || { tail -30 build/gds/rotator.log; echo "make layout: Magic wrote no $@" >&2; exit 1; }
	@grep "^rotator:" build/gds/rotator.log
# The sampler drawn: Magic runs layout/sa_sampler.tcl in batch and writes build/gds/sa_sampler.gds.
build/gds/sa_sampler.gds: layout/sa_sampler.tcl
	@test -n "$(PDK_ROOT)" || { echo "make layout: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/gds
	$(MAGIC) layout/sa_sampler.tcl </dev/null > build/gds/sa_sampler.log 2>&1 || { tail -30 build/gds/sa_sampler.log; exit 1; }
	@test -s $@ || { tail -30 build/gds/sa_sampler.log; echo "make layout: Magic wrote no $@" >&2; exit 1; }
	@grep "^sa_sampler:" build/gds/sa_sampler.log

# The logic: Yosys (read_slang, synth) and Icarus with no warning, and a cell count.
rtl-check:
	tclsh bench/logic/rtl_check.tcl

# The firmware's C++ unit tests on its register fake (fw/fw.mk), then the pytest tests.
test: venv fw-test
	$(PY) -m pytest -q tests

# The transistor lane at one corner (the run folder is build/lane/CORNER), on the drawn blocks' layouts. A static
# pattern rule: GNU Make applies no pattern rule to a target named in .PHONY, so these three are not listed there.
lane: lane-tt
lane-tt lane-slow lane-fast: lane-%: venv layout
	$(SIM) lane --corner $* --out build/lane/$* -j 1

# The lane at a lower data rate (model/modes.py), at tt: make lane-hr (1 Gb/s) and make lane-fr (500 Mb/s),
# run folders build/lane_hr and build/lane_fr or RUN=build/co/NAME (GIQUART_MODE, bench/lane.tcl; not in CI, which unsets every
# GIQUART_ variable and runs the quarter rate). As the lane bench: the model bench, the logic locking on the
# model in the mode (bench/logic/lock_codes.py --mode) and the deck on the logic's controls; PARAMS=FILE gives a
# model params file in place of the model bench (GIQUART_PARAMS), CODES=FILE runs the deck alone on a code
# file's codes (GIQUART_CODES; tests/cases/lane_codes_hr.txt and _fr.txt hold the model's reference codes).
# The deck runs about 2 (HR) and 4 (FR) times the quarter rate's; the figures are printed at the end and
# recorded in docs/lane-modes.md. Below QR the lane prints no margin (bench/model/margin.py is the quarter
# rate's), so signoff's row model_agreement is not measured and signoff sim exits 1: the target fails on any
# other row, or when the lane printed no figures, and says so.
LANE_MODE_FIGURES := bits_checked bit_errors bit_delay eye_width_ui eye_width_ps eye_width_20mv_ui \
    energy_pj_per_bit power_mw instant_skew_ps lane_code lane_offset lock_time_words
lane-hr lane-fr: RUN ?= build/lane_$(subst lane-,,$@)
lane-hr lane-fr: venv
	@test ! -e $(RUN) || { echo "make $@: $(RUN) exists: give a new RUN=build/co/NAME" >&2; exit 1; }
	@mkdir -p $(dir $(RUN))
	{ GIQUART_MODE=$(subst lane-,,$@) $(if $(CODES),GIQUART_CODES=$(CODES)) $(if $(PARAMS),GIQUART_PARAMS=$(PARAMS)) \
	    $(SIM) lane --corner tt --out $(RUN) -j 1; echo "signoff-exit = $$?"; } 2>&1 | tee $(RUN).log
	@log=$(RUN)/spec/lane/tt/command.log; \
	    test -s $$log || { echo "make $@: no $$log" >&2; exit 1; }; \
	    grep '^# knob' $$log; \
	    for f in $(LANE_MODE_FIGURES); do sed -n "s/^\($$f = .*\)/\1/p" $$log; done; \
	    grep '^# model_margin' $$log || true; cat $(RUN)/spec/lane/tt/cost.txt; \
	    bad="$$(grep '^row ' $(RUN).log | grep -v ', met on ' | grep -v '^row model_agreement, not measured')"; \
	    if [ -n "$$bad" ] || ! grep -q '^bits_checked = ' $$log; then echo "make $@: $$bad" >&2; exit 1; fi; \
	    grep -q '^signoff-exit = 0' $(RUN).log || \
	        echo "make $@: signoff sim exits non-zero for the model_agreement row alone: no margin in this mode"

# The logic's power at tt on a locked, tracking lane, read onto the layout of an earlier flow run (the flow
# bench makes the same figure on its own layout in every run; not in CI): the RTL's activity case replayed
# into that run's netlist and its VCD read by OpenSTA (bench/flow/flow.tcl --power-of, docs/flow.md "Power"),
# written to build/logic/power; FLOW_RUN is only read. About 30 s. Recorded: on build/co/flow4 of the project's
# main tree (the layout of 8d38598) power_mw 11.5642, power_vectorless_mw 26.9753, 18,571 of 18,572 pins
# from the VCD, activity_mismatches 0 of 3,355.
#   make logic-power FLOW_RUN=build/co/NAME/spec/flow/tt/flow
logic-power: venv
	@test -n "$(FLOW_RUN)" || { echo "make logic-power: set FLOW_RUN to a flow run folder" >&2; exit 1; }
	tclsh bench/flow/flow.tcl --power-of $(FLOW_RUN) --out build/logic/power

# The logic's benches (no corner): cocotb on Icarus around the model, and the reset test.
logic: venv
	$(SIM) logic --out build/logic/sim -j 1
logic-reset: venv
	$(SIM) logic_reset --out build/logic/sim_reset -j 1

# The logic's long runs (not in CI): the tracking mode in QR, HR and FR at +1000 and -1000 ppm for 40,000 words
# after lock, each case its own cocotb process, two at once (bench/logic/run_long.py, test_long.py); each
# case's checks, figures and CPU in LOGIC_LONG_OUT/long.txt; fails on any miss. 90 to 101 CPU s a case, 280 s of
# wall time in all on this machine (the run of de926ac, build/logic_long: bench/logic/README.md, "Long runs").
LOGIC_LONG_OUT ?= build/logic_long
logic-long: venv
	$(PY) bench/logic/run_long.py --out $(LOGIC_LONG_OUT) --jobs 2

# Row benches at one corner: make rotator-slow, supply-slow (run folders build/rotator/CORNER ...).
rotator-%: venv
	$(SIM) rotator --corner $* --out build/rotator/$* -j 1
supply-%: venv
	$(SIM) supply --corner $* --out build/supply/$* -j 1

# The lane's deck alone at the far-end transmitter's common mode at each end of the range the receiver
# states, 1.0 and 1.4 V (the bench's own 1.2 V), at tt and slow, on the codes that the logic locked to
# (tests/cases/lane_codes_cm.txt); not in CI: make -j 4 lane-cm (about 12 to 20 minutes a run). Each run's
# errors and eye at the sampler inputs are in build/lane/cm_CORNER_CM; recorded in docs/datasheet.md.
LANE_CM := tt_1.0 tt_1.4 slow_1.0 slow_1.4
lane-cm: $(addprefix lane-cm-,$(LANE_CM))
# The deck alone prints no margin_error_pct (no model), so signoff sim ends with the row model_agreement not
# measured and exits 1 on every run: the target reads the deck's own figures from the run's command.log instead,
# and fails where one is missing (a run that did not end).
lane-cm-%: venv
	-GIQUART_TX_CM=$(lastword $(subst _, ,$*)) GIQUART_CODES=tests/cases/lane_codes_cm.txt \
	    $(SIM) lane --corner $(firstword $(subst _, ,$*)) --out build/lane/cm_$* -j 1
	@f=build/lane/cm_$*/spec/lane/$(firstword $(subst _, ,$*))/command.log; printf 'lane-cm %s:' $*; \
	for k in bits_checked bit_errors eye_width_ui eye_width_20mv_ui energy_pj_per_bit; do \
	    v="$$(sed -n "s/^$$k = //p" $$f 2>/dev/null)"; \
	    [ -n "$$v" ] || { echo; echo "lane-cm: no $$k in $$f" >&2; exit 1; }; \
	    printf ' %s=%s' $$k "$$v"; done; echo

# The rotator row bench at slow on eight fixed-seed mismatch samples beside the sample without mismatch (not
# in CI: nine runs of about 10 to 16 minutes, eight at a time). Each sample's figures are in its run folder's
# post.log (build/rotator/mismatch/spec/rotator/slow_sample_N); the table below is printed from them and
# recorded in docs/rotator-layout.md.
rotator-mismatch: venv
	$(SIM) rotator --corner slow --samples 8 --out build/rotator/mismatch -j 8
	@for d in build/rotator/mismatch/spec/rotator/slow build/rotator/mismatch/spec/rotator/slow_sample_*; do \
	    printf '%s' "$$(basename $$d):"; \
	    for f in inl_deg ck_inl_deg ckb_inl_deg dnl_deg boundary_excursion_ps code_step_glitches; do \
	        v="$$(sed -n "s/^$$f = //p" $$d/post.log)"; \
	        [ -n "$$v" ] || { echo "rotator-mismatch: no $$f in $$d/post.log" >&2; exit 1; }; \
	        printf ' %s=%s' $$f "$$v"; done; echo; done

# The tracking mode on the mismatch samples' rotator tables (not in CI; docs/loop.md, "On the rotator-mismatch
# samples"): after `make rotator-mismatch`, each sample's deviation from the run without mismatch put onto the
# rotator table of a slow model bench's params (MM_PARAMS: build/model/slow first, as for make jtol), then the
# tracking mode in QR, HR and FR at +-1000 ppm on each (bench/model/mismatch_table.py, bench/model/dnl_scan.py at
# scale 1), released words into build/rotator/mismatch_track/scan_sN.jsonl; one process at a time.
MM_PARAMS ?= build/model/slow/spec/model/slow/params.json
MM_DIR := build/rotator/mismatch/spec/rotator
rotator-mismatch-track: venv
	@test -f "$(MM_PARAMS)" || { echo "make rotator-mismatch-track: no params file $(MM_PARAMS) (run the slow model bench or set MM_PARAMS)" >&2; exit 1; }
	@test -f $(MM_DIR)/slow/rotator_phases.csv || { echo "make rotator-mismatch-track: run make rotator-mismatch first" >&2; exit 1; }
	mkdir -p build/rotator/mismatch_track
	@for s in 1 2 3 4 5 6 7 8; do \
	    $(PY) bench/model/mismatch_table.py $(MM_PARAMS) $(MM_DIR)/slow/rotator_phases.csv \
	        $(MM_DIR)/slow_sample_$$s/rotator_phases.csv build/rotator/mismatch_track/params_s$$s.json \
	        --run "$(MM_PARAMS) and make rotator-mismatch" || exit 1; \
	    rm -f build/rotator/mismatch_track/scan_s$$s.jsonl; \
	    $(PY) bench/model/dnl_scan.py build/rotator/mismatch_track/params_s$$s.json \
	        build/rotator/mismatch_track/scan_s$$s.jsonl 1.0 > /dev/null || exit 1; \
	    printf 'sample %s:' $$s; $(PY) -c 'import json,sys; [print(" %s %+d: %d" % (r["mode"], r["ppm"], r["released_words"]), end="") for r in map(json.loads, open(sys.argv[1]))]; print()' \
	        build/rotator/mismatch_track/scan_s$$s.jsonl; done

# The jitter tolerance of both loops in each data-rate mode on the model at the slow corner (bench/model/jtol.py,
# docs/jtol.md; not in CI): sinusoidal jitter on the transmitter from 50 kHz to 50 MHz, the tracking mode that
# ships (LOOP_CFG.HOLDOFF = 1) and the specification's loop (HOLDOFF = 0) at +-1000 ppm, seeds 1 and 2, each
# point the bracket of two-figure amplitudes at 1e-12, into JTOL_OUT (jtol.json, jtol.txt) and the plot
# docs/plots/jtol_slow.png. The parameters: a slow model bench run's params.json (signoff sim ... model --corner
# slow --out build/model/slow first), or JTOL_PARAMS=FILE; JTOL_LOOPS, JTOL_MODES and JTOL_FREQS_MHZ choose a
# part of the sweep (a part's plot holds that part alone: make jtol-plot JTOL_JSONS="A/jtol.json B/jtol.json"
# draws parts together); JTOL_JOBS processes side by side (the results do not depend on it). Its cost and the
# runs that made docs/jtol.md's figures are in docs/jtol.md.
JTOL_PARAMS ?= build/model/slow/spec/model/slow/params.json
JTOL_JOBS ?= 2
JTOL_OUT ?= build/jtol
JTOL_LOOPS ?= ship,spec
JTOL_MODES ?= qr,hr,fr
JTOL_FREQS_MHZ ?= 0.05,0.1,0.2,0.5,1,2,5,10,20,50
JTOL_JSONS ?= $(JTOL_OUT)/jtol.json
JTOL_LABEL ?= model, slow, params $(JTOL_PARAMS), run $(JTOL_OUT)
jtol: venv
	@test -f "$(JTOL_PARAMS)" || { echo "make jtol: no params file $(JTOL_PARAMS) (run the slow model bench or set JTOL_PARAMS)" >&2; exit 1; }
	mkdir -p $(JTOL_OUT)
	$(PY) bench/model/jtol.py $(JTOL_PARAMS) --out $(JTOL_OUT) --jobs $(JTOL_JOBS) --loops $(JTOL_LOOPS) \
	    --modes $(JTOL_MODES) --freqs-mhz $(JTOL_FREQS_MHZ)
	$(PY) bench/model/plot_jtol.py $(JTOL_OUT)/jtol.json docs/plots/jtol_slow.png --label "$(JTOL_LABEL)"

jtol-plot: venv
	$(PY) bench/model/plot_jtol.py $(JTOL_JSONS) docs/plots/jtol_slow.png --label "$(JTOL_LABEL)"

# The long runs of the tracking mode that ships (LOOP_CFG.HOLDOFF = 1) on the model (bench/model/estimate.py
# --long; not in CI, results in model/README.md): QR, HR and FR at +1000 and -1000 ppm, 40,000 words each after
# 600 of settling, at each corner of MODEL_LONG_CORNERS: the slips, the positions' spread, the estimated error
# rate, the edge samplers' largest distance from the crossings (at most 8 codes) and the words released. Six
# runs cost 440 to 465 CPU s a corner (build/co/m21_long, on a loaded machine), more than the model bench could
# take on (estimate.py's comment); one corner a few minutes on two processes.
# The parameters: a model bench run folder of each corner (MODEL_LONG_DIR, % the corner; by default
# build/model/CORNER/spec/model/CORNER of `signoff sim signoff/giquart.toml model --corner CORNER --out
# build/model/CORNER -j 1`): its params.json, and QR's data offsets from its bringup.log (the firmware's
# centres, fw_centre_offset_p1000 / _m1000; offset 0 where it holds none). MODEL_LONG_JOBS runs side by side
# (the figures do not depend on it); each corner's figures in MODEL_LONG_OUT/CORNER.log and .json.
MODEL_LONG_DIR ?= build/model/%/spec/model/%
MODEL_LONG_CORNERS ?= tt slow fast
MODEL_LONG_OUT ?= build/model_long
MODEL_LONG_JOBS ?= 2
MODEL_LONG_FIGURES := long_slips long_spread_ui long_log10_ber long_edge_max_codes long_edge_within_limit \
    long_released_words long_cpu_s
model-long: venv
	@latency="$$(sed -n 's/.*latency_words = \([0-9][0-9]*\).*/\1/p' rtl/giquart_logic.sv)"; \
	    test "$$(echo "$$latency" | wc -w)" = 1 || { echo "make model-long: rtl/giquart_logic.sv states no single latency_words" >&2; exit 1; }; \
	    for c in $(MODEL_LONG_CORNERS); do d="$(subst %,$$c,$(MODEL_LONG_DIR))"; \
	        test -f "$$d/params.json" || { echo "make model-long: no $$d/params.json (run the model bench at $$c, or set MODEL_LONG_DIR)" >&2; exit 1; }; done; \
	    mkdir -p $(MODEL_LONG_OUT); \
	    for c in $(MODEL_LONG_CORNERS); do d="$(subst %,$$c,$(MODEL_LONG_DIR))"; \
	        offs="$$(sed -n 's/^fw_centre_offset_\(p1000\|m1000\) = \(-\{0,1\}[0-9][0-9]*\)$$/--fw-offset \1:\2/p' "$$d/bringup.log" 2>/dev/null)"; \
	        echo "model-long $$c: $$d/params.json, latency $$latency, QR offsets: $${offs:-0 (no bringup.log figures)}"; \
	        $(PY) bench/model/estimate.py "$$d/params.json" --loop-latency-words $$latency --long --jobs $(MODEL_LONG_JOBS) \
	            $$offs --out $(MODEL_LONG_OUT)/$$c.json > $(MODEL_LONG_OUT)/$$c.log || { echo "make model-long: estimate.py --long failed at $$c" >&2; exit 1; }; \
	        for f in $(MODEL_LONG_FIGURES); do grep "^$$f = " $(MODEL_LONG_OUT)/$$c.log || { echo "make model-long: no $$f at $$c" >&2; exit 1; }; done; \
	    done

plots: docs/plots/channel_loss.png docs/plots/eye_tt.png docs/plots/eye_slow.png docs/plots/eye_fast.png \
       docs/plots/model_bathtub_tt.png docs/plots/model_bathtub_slow.png docs/plots/model_stateye_slow.png \
       docs/plots/training_trace.png docs/plots/rotator_layout.png docs/plots/sampler_layout.png

docs/plots/channel_loss.png: bench/plot_channel.py bench/channel_ac.py bench/parts/channel.sp | venv
	$(PY) bench/plot_channel.py

# The eye at the sampler inputs from a lane run at CORNER (make lane-CORNER first), over the lane's
# compared window; the label names the run.
docs/plots/eye_%.png: bench/plot_eye.py | venv
	$(PY) bench/plot_eye.py build/lane/$*/spec/lane/$*/lane.raw $@ --window 16e-9 148e-9 \
	    --label "lane, extracted rotators, $*, build/lane/$*"

# The model's bathtub and statistical eye from a model bench run at CORNER (signoff sim ... model --corner
# CORNER --out build/model/CORNER first).
docs/plots/model_bathtub_%.png: bench/model/plot_bathtub.py | venv
	$(PY) bench/model/plot_bathtub.py build/model/$*/spec/model/$*/estimate.json $@ \
	    --label "model bench, $*, build/model/$*, extracted rotator"
docs/plots/model_stateye_%.png: bench/model/plot_stateye.py | venv
	$(PY) bench/model/plot_stateye.py build/model/$*/spec/model/$*/params.json $@ \
	    --estimate build/model/$*/spec/model/$*/estimate.json --label "model bench, $*, build/model/$*, extracted rotator"

# The training trace at +1000 ppm from the logic bench's run (make logic first).
docs/plots/training_trace.png: bench/logic/plot_training.py | venv
	$(PY) bench/logic/plot_training.py build/logic/sim/spec/logic/tt/trace_track_p1000.json $@

# The plots that come from a run, redrawn from one clean-clone CI run (the one that the README's results name):
# CI_RUN is the folder of the clone in which `bash .ci/run` ran, CI_NAME the run as the titles give it (for
# example "clean-clone CI run of 1234abc"), never a machine path. The channel's curves are this script's own .ac
# of bench/parts/channel.sp in this tree. Not in CI.
#   make plots-ci CI_RUN=/path/to/clone CI_NAME="clean-clone CI run of COMMIT"
CI_SPEC = $(CI_RUN)/build/signoff/giquart/spec
plots-ci: venv
	@test -n "$(CI_RUN)" -a -n "$(CI_NAME)" || { echo "make plots-ci: set CI_RUN (the clone's folder) and CI_NAME" >&2; exit 1; }
	@test -d "$(CI_SPEC)" || { echo "make plots-ci: no $(CI_SPEC)" >&2; exit 1; }
	$(PY) bench/plot_channel.py docs/plots/channel_loss.png "bench/plot_channel.py on the tree of the $(CI_NAME)"
	for c in tt slow fast; do \
	    $(PY) bench/plot_eye.py $(CI_SPEC)/lane/$$c/lane.raw docs/plots/eye_$$c.png --window 16e-9 148e-9 \
	        --label "lane, extracted rotators and samplers, $$c, $(CI_NAME)" || exit 1; done
	for c in tt slow; do \
	    $(PY) bench/model/plot_bathtub.py $(CI_SPEC)/model/$$c/estimate.json docs/plots/model_bathtub_$$c.png \
	        --label "model bench, $$c, $(CI_NAME), extracted rotator" || exit 1; done
	$(PY) bench/model/plot_stateye.py $(CI_SPEC)/model/slow/params.json docs/plots/model_stateye_slow.png \
	    --estimate $(CI_SPEC)/model/slow/estimate.json --label "model bench, slow, $(CI_NAME), extracted rotator"
	$(PY) bench/logic/plot_training.py $(CI_SPEC)/logic/tt/trace_track_p1000.json docs/plots/training_trace.png \
	    "$(CI_NAME)"
	$(PY) bench/bringup/plot_trace.py $(CI_SPEC)/model/tt/bringup/bringup.json docs/plots/bringup_trace.png --ppm 1000 \
	    --label "bring-up firmware on the logic (RTL, Icarus) and the lane model, tt, model bench of the $(CI_NAME)"

# The drawn rotator, by KLayout ($$PYTHON_EXE has its module), in the kit's layer colours.
docs/plots/rotator_layout.png: layout/plot_layout.py build/gds/rotator.gds
	$${PYTHON_EXE:?PYTHON_EXE names the Python with the klayout module} layout/plot_layout.py build/gds/rotator.gds $@ \
	    --label "rotator, layout/rotator.tcl (make layout)"
# The drawn sampler, likewise.
docs/plots/sampler_layout.png: layout/plot_layout.py build/gds/sa_sampler.gds
	$${PYTHON_EXE:?PYTHON_EXE names the Python with the klayout module} layout/plot_layout.py build/gds/sa_sampler.gds $@ \
	    --label "sa_sampler, layout/sa_sampler.tcl (make layout)" --width 480

# Every configuration that CI runs (signoff/*.toml but the locked limits files), one after another.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: venv layout
	@for c in $(SIGNOFF_CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

clean:
	rm -rf build

# The firmware (fw/fw.mk), the logic's OpenROAD flow (flow/flow.mk) and the firmware's cocotb bring-up bench
# (bench/bringup/bringup.mk), each in its own fragment.
include fw/fw.mk
include flow/flow.mk
include bench/bringup/bringup.mk
include bench/interfaces/interfaces.mk
