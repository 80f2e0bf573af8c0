# bench/bringup/bringup.mk: the firmware's cocotb bring-up bench, a fragment of the project Makefile.
#   make bringup                      the bring-up firmware (fw/) on the logic and the lane model of
#                                     tests/cases/model_params_tt.json at +1000 and -1000 ppm, seed 1, into
#                                     build/bringup/tt (bench/bringup/bringup.py; prints its figures)
#   make docs/plots/bringup_trace.png the +1000 ppm trace of that run (bench/bringup/plot_trace.py)
#   make bringup-modes                the same in QR, HR and FR in one call (--modes qr,hr,fr, two runs side by
#                                     side), into build/bringup/modes
BRINGUP_PARAMS := tests/cases/model_params_tt.json
BRINGUP_DIR := build/bringup/tt

.PHONY: bringup bringup-modes

bringup: venv
	$(PY) bench/bringup/bringup.py $(BRINGUP_PARAMS) --out $(BRINGUP_DIR) --seed 1

bringup-modes: venv
	$(PY) bench/bringup/bringup.py $(BRINGUP_PARAMS) --out build/bringup/modes --seed 1 --modes qr,hr,fr --jobs 2

$(BRINGUP_DIR)/bringup.json:
	$(MAKE) bringup

docs/plots/bringup_trace.png: bench/bringup/plot_trace.py $(BRINGUP_DIR)/bringup.json | venv
	$(PY) bench/bringup/plot_trace.py $(BRINGUP_DIR)/bringup.json $@ --ppm 1000

# A longer sweep (not in CI): seeds 1..6, start codes 0 and 40, +-1000 and +-3500 ppm on the tt parameters,
# into build/bringup/sweep (summary.md there); its last results are recorded in bench/bringup/README.md.
.PHONY: bringup-sweep
bringup-sweep: venv
	$(PY) bench/bringup/sweep.py --out build/bringup/sweep
