# giquart: make venv | build | test | lane | lane-slow | lane-fast | plots | signoff
PY := .venv/bin/python
SIM := signoff sim signoff/giquart.toml

.PHONY: venv build test lane lane-tt lane-slow lane-fast plots signoff clean

venv: .venv/.installed
.venv/.installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# Nothing is compiled yet: the circuits are SPICE, read as they are by ngspice.
build: venv

test: venv
	$(PY) -m pytest -q tests

# The transistor lane at one corner (the run folder is build/lane/CORNER).
lane: lane-tt
lane-%: venv
	$(SIM) lane --corner $* --out build/lane/$* -j 1

plots: docs/plots/channel_loss.png docs/plots/eye_tt.png

docs/plots/channel_loss.png: bench/plot_channel.py bench/channel_ac.py bench/parts/channel.sp | venv
	$(PY) bench/plot_channel.py

# The eye at the sampler inputs from the typical lane run (make lane first).
docs/plots/eye_tt.png: bench/plot_eye.py | venv
	$(PY) bench/plot_eye.py build/lane/tt/spec/lane/tt/lane.raw $@ --label "transistor lane, schematic blocks, tt, 296 bits"

signoff: venv
	signoff run signoff/giquart.toml

clean:
	rm -rf build
