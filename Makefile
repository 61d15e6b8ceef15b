# Thurlo receiver slice. `make lane` runs the whole lane at the typical corner; `make test` runs the
# project's tests and the sign-off (its last line is the verdict). Both set up what they need.
PY      := .venv/bin/python
SIGNOFF := signoff
CONFIG  := signoff/thurlo.toml

.PHONY: setup lane model logic test channel plots clean

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the main job: the transistor lane at tt (PRBS7 through the channel)
lane: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# the real-number model's bench at the typical corner (bring-up, trims, drift, jitter tolerance)
model: setup
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# the logic's bench: lint, synthesis (no latch), the Verilator cases and the replay (tb/run.sh)
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# the tests: unit tests of the scripts, then the whole sign-off (it compares the locked limits
# itself); pending rows are printed last
test: setup
	$(PY) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG); rc=$$?; \
	echo "---- signoff/pending (figures not yet met and parts not yet built) ----"; \
	cat signoff/pending; exit $$rc

# generated channel files, in order (each says which script wrote it)
channel: setup
	$(PY) channel/trace.py
	$(PY) channel/fit.py
	$(PY) channel/plot_loss.py

# the lane's eye plots at tt and slow and the model's training trace at tt, copied from the last
# `make test` (signoff run)
plots:
	cp build/signoff/thurlo/spec/lane/tt/eye_la_tt.png docs/plots/eye_la_tt.png
	cp build/signoff/thurlo/spec/lane/slow/eye_la_slow.png docs/plots/eye_la_slow.png
	cp build/signoff/thurlo/spec/model/tt/training_tt.png docs/plots/training_tt.png

clean:
	rm -rf build
