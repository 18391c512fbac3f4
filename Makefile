# clepipe: make sim (the main job: every bench at the typical corner in one signoff sim
# call, then signoff's own table of that run), make test (the Python tests beside the whole
# sign-off of the filter and of the drawn core), make signoff, make sim-BENCH (one bench at
# the typical corner). The benches simulate the extracted biquad1, so each draws it first.
# --corner tt replaces each row's own corners, so the typical runs include
# signoff/clepipe.typical.toml (no rows) in place of signoff/clepipe.corners.toml, the own
# rows meant only for other corners: a row is judged at tt only where it is meant for tt.
# make desens: design review R13's blocker desensitisation at tt, ss_cold and ff_hot.
# make layout draws the core (biquad1) with Magic from the kit's device generators into
# build/layout/biquad1.gds; make layout-png plots it to doc/layout.png; make drawn runs signoff's drc, lvs and pex on it.
# make layout then checks the core's antennas with Magic's rules (make antenna-check, layout/antenna.tcl, about 30 s on
# the redrawn core; report build/layout/antenna.txt) and fails on any violation or when the check did not run, the GDS then
# moved to build/layout/biquad1.antenna-failed.gds so that no later make takes it as drawn.
# make legcap extracts it (signoff extract, C only) and prints each leg pair's capacitance at
# trim codes 0, 12 and 31 and the extraction's MIM-term accounting (layout/legcap.py).
# make rc-spot: the drawn core's RC spot run (not part of make test): blocks, dc and op at the
# typical point with C-only and with RC extraction of biquad1 (a scratch configuration under
# build/rc), the vss drop and the banks' series wiring from the RC netlist (layout/rc_spot.py,
# layout/rc_wires.py); its table in build/rc/report.md. About 9 minutes on 3 cores (the redrawn core).
# make rtl-test runs ctrl's self-checking bench on its RTL (Icarus); make flow takes ctrl
# through the kit's OpenROAD flow into build/flow and prints the flow bench's figures;
# make flow-spice then writes the routed netlist's SPICE (spice/ctrl.spice, committed).
# make blockers fits the Verilog-A model at each of MODEL_CORNERS (the model_a3 bench, one
# signoff sim a corner, into build/md_CORNER) and sweeps single blockers on it (build/blockers,
# summary in doc/blockers.md).
# signoff is a tool the project needs (on PATH); only its SIGNOFF PASS is signed off.

BENCHES := dc op power startup kick cmfb blocks trim noise iip3 model model_fit logic flow
CONFIG  := signoff/clepipe.toml
PYTHON  ?= python3
JOBS    ?= 2
SIM_OUT := build/sim
TYPICAL := --corner tt --samples 0 -D corner_rows=signoff/clepipe.typical.toml

.PHONY: sim test pytest signoff signoff-filter signoff-core clean layout antenna-check drawn legcap layout-png curves desens rc-spot rtl-test flow flow-spice ctrl-png blockers model-png $(BENCHES:%=sim-%)

# signoff's table is printed even when a bench failed; make sim then still fails.
sim: layout
	@status=0; \
	signoff sim $(CONFIG) $(BENCHES) $(TYPICAL) -j $(JOBS) --out $(SIM_OUT) || status=$$?; \
	echo; cat $(SIM_OUT)/spec/table.md || status=1; \
	exit $$status

$(BENCHES:%=sim-%): sim-%: layout
	signoff sim $(CONFIG) $* $(TYPICAL) -j $(JOBS) --out build/sim-$*

# design review R13: in-band desensitisation by one blocker at 10 and 19.5 MHz, at three
# corners in one signoff sim call (one ngspice a corner), then doc/desens.md and
# doc/desens.png from that run's logs; the table is written even when a corner failed, and
# make desens then still fails.
DESENS_CORNERS := tt,ss_cold,ff_hot
DESENS_OUT     := build/desens
DESENS_CMD      = signoff sim $(CONFIG) desens --corner $(DESENS_CORNERS) --samples 0 -j 3 --out $(DESENS_OUT)

desens: layout
	@status=0; start=$$(date +%s); \
	$(DESENS_CMD) || status=$$?; \
	wall=$$(( $$(date +%s) - start )); \
	$(PYTHON) benches/desens_report.py $(DESENS_OUT) $$wall "$(DESENS_CMD)" doc/desens.md doc/desens.png || status=1; \
	exit $$status

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/biquad1.gds

build/layout/biquad1.gds: layout/biquad1.tcl layout/antenna.tcl
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/biquad1.tcl > build/layout.log 2>&1 < /dev/null
	@grep -E "bbox|Error" build/layout.log; test -s $@
	@$(MAKE) --no-print-directory antenna-check ANT_GDS=$@ ANT_TOP=biquad1 ANT_WORK=build/antenna \
		ANT_REPORT=build/layout/antenna.txt || { mv $@ build/layout/biquad1.antenna-failed.gds; exit 1; }

# the antenna check of one GDS (ANT_GDS, top cell ANT_TOP) with Magic's antenna rules, extracted
# in ANT_WORK; Magic's whole output in ANT_REPORT. It passes only on Magic's exit 0 within
# ANT_TIMEOUT seconds with the lines "antennacheck finished." and, once, "antenna violations = 0".
ANT_GDS     ?= build/layout/biquad1.gds
ANT_TOP     ?= biquad1
ANT_WORK    ?= build/antenna
ANT_REPORT  ?= build/antenna.txt
ANT_TIMEOUT ?= 600

antenna-check:
	@rm -f $(ANT_REPORT); mkdir -p $(dir $(ANT_REPORT))
	@rc=0; ANT_GDS=$(ANT_GDS) ANT_TOP=$(ANT_TOP) ANT_WORK=$(ANT_WORK) timeout $(ANT_TIMEOUT) \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/antenna.tcl > $(ANT_REPORT) 2>&1 < /dev/null \
		|| rc=$$?; \
	grep -E "^antenna |^extraction warnings|^Effective antenna ratio" $(ANT_REPORT); \
	if [ $$rc -ne 0 ]; then echo "antenna check FAILED: magic exit $$rc ($(ANT_REPORT))"; exit 1; fi; \
	grep -qx "antennacheck finished." $(ANT_REPORT) || \
		{ echo "antenna check FAILED: antennacheck did not finish ($(ANT_REPORT))"; exit 1; }; \
	test "$$(grep -c "^antenna violations = " $(ANT_REPORT))" = 1 && \
		grep -qx "antenna violations = 0" $(ANT_REPORT) || \
		{ echo "antenna check FAILED: no single line 'antenna violations = 0' ($(ANT_REPORT))"; exit 1; }

# the committed plot of the core (KLayout's Python module)
# the datasheet's curves from the last whole run's folders (make signoff first)
curves:
	python3 doc/curves.py build/signoff/clepipe/spec doc

layout-png: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/biquad1.gds doc/layout.png

drawn: layout
	signoff run signoff/core.toml --only drc,lvs,pex

# design review R18 (leg balance) and R20 (the extraction's accounting)
legcap: layout
	signoff extract signoff/core.toml biquad1
	$(PYTHON) layout/legcap.py build/extracted/biquad1.spice

# the RC spot run (wire resistance as a layout budget), outside CI and make test
rc-spot: layout
	$(PYTHON) layout/rc_spot.py --typical "$(TYPICAL)" -j 3 --out build/rc

# ctrl: the logic bench on the RTL, the flow (on 2 cores, fixed in flow/flow.py)
rtl-test:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) flow/flow.py

flow-spice: flow
	$(PYTHON) flow/to_spice.py build/flow/orfs/results/sky130hd/ctrl/base/6_final.v spice/ctrl.spice

# the committed plot of ctrl's routed block (after make flow)
ctrl-png:
	$${PYTHON_EXE:-python3} layout/plot.py build/flow/orfs/results/sky130hd/ctrl/base/6_final.gds doc/ctrl-layout.png 600 600

# niced: beside the sign-off in make test, the sign-off's runs go first
pytest:
	nice -n 10 $(PYTHON) -m pytest -q tests

signoff: signoff-filter signoff-core

signoff-filter: layout
	signoff run $(CONFIG)

signoff-core: layout
	signoff run signoff/core.toml

# the Python tests (one or two cores: the R7 cases run signoff sim on copies) beside the
# whole sign-off of the filter (all cores) and of the drawn core (Magic, netgen, one
# ngspice run); each target's output is printed whole when it ends, and make fails if
# any does
test:
	$(MAKE) --no-print-directory -j3 --output-sync=target pytest signoff-filter signoff-core

# the model fitted at one corner; its fit (model_fit.json) kept for the sweeps. signoff's
# status is not the test here (a row may fail and the fit still be read): a bench that
# fails writes no fit, and the copy then fails.
MODEL_CORNERS ?= tt ss_cold ff_hot

build/model/%.json: model/clepipe.va benches/model.py build/layout/biquad1.gds
	rm -rf build/md_$*
	mkdir -p build/model
	-signoff sim $(CONFIG) model_a3 --corner $* -j 1 --out build/md_$*
	cp build/md_$*/spec/model_a3/$*/model_fit.json $@

blockers: $(MODEL_CORNERS:%=build/model/%.json)
	$(PYTHON) benches/blockers.py $^ --out build/blockers --table doc/blockers.md \
		--command "make blockers MODEL_CORNERS='$(MODEL_CORNERS)'"

# the committed plots of the model against the transistors and of the blocker sweeps, from
# the runs above (matplotlib, a plotting package the product code does not import)
model-png:
	$(PYTHON) benches/model_plot.py

clean:
	rm -rf build
