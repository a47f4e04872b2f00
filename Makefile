# kaybiq: benches, measurements and sign-off.

CONFIG := signoff/kaybiq.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

BENCHES := ac dc noise idd wake powerup startup tester cfloop pulse thd offset window op supply otrloop
CORNER ?= tt

.PHONY: setup test unit signoff job bench plots results crossings clean layout rules layout-png model model-bench records $(BENCHES)

# SET-UP
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# MODEL
# make model compiles it; make model-bench runs the sign-off bench named model at one corner.
OSDI := build/model/kaybiq.osdi

model: $(OSDI)

model-bench: setup layout $(OSDI)
	signoff sim $(CONFIG) model --corner $(CORNER)

$(OSDI): model/kaybiq.va
	mkdir -p build/model
	openvaf $< -o $@

# TESTS
test: unit signoff rules

unit: setup
	$(PYTHON) -m pytest -q tests

# signoff builds nothing, so the core's GDS is drawn and the model compiled first. The runs hold
# the release bars, so nothing may stay open but what signoff/pending lists as its own.
signoff: setup layout $(OSDI)
	signoff run $(CONFIG) --release
	signoff run signoff/kaybiq_crossings.toml --release
	signoff run signoff/kb_core.toml --release

# MAIN JOB
# The pulse bench at typical prints the ambient and LED samples of both wake cycles. Every bench
# simulates the extracted core, so the core is drawn first.
job: setup layout $(OSDI)
	signoff sim $(CONFIG) pulse --corner tt

# ONE BENCH AT ONE CORNER
$(BENCHES): setup layout $(OSDI)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# RECORDS
# Plots come from the folders of the last full sign-off run, and RUN names that run on each plot
# (make plots RUN='.ci/run on a clean clone of 1a2b3c4').
plots: setup
	PYTHONPATH=. $(PYTHON) scripts/plots.py "$(RUN)"

# Records on the model: the model bench at each corner gives the parameters, the pulse and thd
# benches at tt the transistor points they are compared with, and the tester bench at tt the
# transistors' rise constant beside the model's. The overload record runs its own
# transistor transient at tt.
RECORD_RUNS := build/records

records: setup layout $(OSDI)
	for corner in tt slow fast; do signoff sim $(CONFIG) model --corner $$corner --out $(RECORD_RUNS)/$$corner || exit 1; done
	signoff sim $(CONFIG) pulse --corner tt --out $(RECORD_RUNS)/pulse
	signoff sim $(CONFIG) thd --corner tt --out $(RECORD_RUNS)/thd
	signoff sim $(CONFIG) tester --corner tt --out $(RECORD_RUNS)/tester
	$(PYTHON) scripts/records.py all $(RECORD_RUNS)

# The README's results section and the datasheet's table are rewritten from the same run.
results: setup
	$(PYTHON) scripts/results.py --readme
	$(PYTHON) scripts/results.py --datasheet

# The block benches at the crossings of the supply, temperature and passive ranges, once, outside CI.
crossings: setup layout $(OSDI)
	scripts/crossings.sh

# LAYOUT OF THE CORE
# LVS compares the drawn core with its blocks less their estimated wire loads,
# which the extraction replaces, so those copies are written beside the GDS.
# The step also prints the coupling between N1 and N2 from Magic's own extraction.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := kb_core kb_cf kb_ota

layout: setup
	mkdir -p build/layout/drawn
	rm -f build/layout/kb_core_magic.gds build/layout/kb_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kb_core.tcl </dev/null >build/layout/magic.log 2>&1
	grep '^kb_core:' build/layout/magic.log
	test -s build/layout/kb_core_magic.gds
	$(PYTHON) layout/extblock.py build/layout/kb_core_magic.gds build/layout/kb_core.gds
	rm -rf build/layout/ext
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/coupling.tcl </dev/null >build/layout/coupling.log 2>&1
	$(PYTHON) layout/coupling.py build/layout/ext/kb_core.spice N1 N2
	for cell in $(DRAWN); do sed '/cparasitic/d' spice/$$cell.spice >build/layout/drawn/$$cell.spice; done

rules: setup layout
	$(PYTHON) scripts/rules.py build/layout/kb_core.gds

layout-png: setup
	$(PYTHON) layout/png.py build/layout/kb_core.gds doc/plots/kb_core_layout.png

clean:
	rm -rf build spec
