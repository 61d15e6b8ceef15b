# Thurlo receiver slice. `make lane` runs the whole lane at the typical corner; `make test` runs the
# project's tests and the sign-off (its last line is the verdict). Both set up what they need.
PY      := .venv/bin/python
SIGNOFF := signoff
CONFIG  := signoff/thurlo.toml

.PHONY: setup lane model logic flow test channel plots layout scan-map jtol-curve clean

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the main job: the transistor lane at tt (PRBS7 through the channel); the bench's log follows on
# the terminal while it runs, signoff's verdict on its rows comes last
LANE_LOG := build/signoff/thurlo.sim.lane/spec/lane/tt/command.log
lane: setup layout
	@echo "make lane: the model's parameters, the bring-up and the transistor lane at tt (about 15 minutes on one core)"
	@mkdir -p build; $(SIGNOFF) sim $(CONFIG) lane --corner tt > build/lane_tt.out 2>&1 & pid=$$!; \
	tail -n +1 -F --pid=$$pid $(LANE_LOG) 2>/dev/null; wait $$pid; rc=$$?; \
	cat build/lane_tt.out; exit $$rc

# the real-number model's bench at the typical corner (bring-up, trims, drift, jitter tolerance)
model: setup layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# the logic's bench: lint, synthesis (no latch), the Verilator cases and the replay (tb/run.sh)
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# the logic's OpenROAD flow, its timing at each corner and its power with the model's activity
flow: setup
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

# the tests: unit tests of the scripts, the drawn detector's sign-off (DRC, LVS, extraction, its
# clock-to-Q row), then the whole sign-off (it compares the locked limits itself); pending rows are
# printed last
test: setup layout
	$(PY) -m pytest -q tests
	$(SIGNOFF) run signoff/pd_ff4.toml; rc1=$$?; \
	$(SIGNOFF) run $(CONFIG); rc=$$?; \
	echo "---- signoff/pending (figures not yet met and parts not yet built) ----"; \
	cat signoff/pending; [ $$rc1 -eq 0 ] && exit $$rc || exit $$rc1

# generated channel files, in order (each says which script wrote it)
channel: setup
	$(PY) channel/trace.py
	$(PY) channel/fit.py
	$(PY) channel/plot_loss.py

# the lane's eye plots at tt and slow, the model's training trace at tt, its margin maps at every
# corner and the budget's bathtub at tt, copied from the last `make test` (signoff run)
plots:
	cp build/signoff/thurlo/spec/lane/tt/eye_la_tt.png doc/plots/eye_la_tt.png
	cp build/signoff/thurlo/spec/lane/slow/eye_la_slow.png doc/plots/eye_la_slow.png
	cp build/signoff/thurlo/spec/model/tt/training_tt.png doc/plots/training_tt.png
	for c in tt slow fast; do \
	  cp build/signoff/thurlo/spec/model/$$c/scan_model_$$c.png doc/plots/scan_model_$$c.png; done
	cp build/signoff/thurlo/spec/budget/tt/budget_tt.png doc/plots/bathtub_tt.png

# outside CI (no row uses them; each takes an hour or more): the transistor margin map at tt
# (bench scan, five decks at once) and the jitter-tolerance curve (bench jtol_curve); their PNGs
# are copied into doc/plots
scan-map: setup layout
	$(SIGNOFF) sim $(CONFIG) scan --corner tt
	cp build/signoff/thurlo/spec/scan/tt/scan_tt.png doc/plots/scan_tt.png

jtol-curve: setup layout
	$(SIGNOFF) sim $(CONFIG) jtol_curve --corner tt
	cp build/signoff/thurlo/spec/jtol_curve/tt/jtol_curve_tt.png doc/plots/jtol_curve_tt.png

# the drawn detector: build/pd_ff4.gds and doc/plots/pd_ff4_layout.png from layout/pd_ff4.py, on
# klayout's Python module ($PYTHON_EXE where it is set, else python3); signoff/pd_ff4.toml judges it
# and build/pd_ff4_sim.spice, the netlist that the benches simulate: Magic's extraction (signoff
# extract, build/magic/pd_ff4.spice) with each device's fingers joined (layout/fingers.py)
KLPY    := $(or $(PYTHON_EXE),python3)
layout: setup
	$(KLPY) layout/pd_ff4.py
	$(SIGNOFF) extract -D simnet= signoff/pd_ff4.toml pd_ff4 --to build/magic
	$(PY) layout/fingers.py build/magic/pd_ff4.spice build/pd_ff4_sim.spice

clean:
	rm -rf build
