# clepipe: make sim (the main job: every bench at the typical corner, then the results
# table), make test (the Python tests, then the whole sign-off), make signoff.
# signoff is a tool the project needs (on PATH); only its SIGNOFF PASS is signed off.

BENCHES := dc op power startup kick cmfb blocks trim noise iip3
CONFIG  := signoff/clepipe.toml
PYTHON  ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: sim test pytest signoff clean $(BENCHES:%=sim-%)

sim: $(BENCHES:%=sim-%)
	$(PYTHON) -m clepipe.table $(BENCHES)

$(BENCHES:%=sim-%): sim-%:
	-signoff sim $(CONFIG) $* --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
