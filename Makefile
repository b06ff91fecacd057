PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt
SAMPLES ?= 0
CONFIG := signoff/ligclk.toml

.PHONY: all setup lock test unit rtl cosim behav signoff pending transfer recovery plots \
        logic-power flow model tie-sweep crossings crossings-dco \
        layout extract layout-plot signoff-detector phase-noise-plot clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# MAIN JOB
# The lock run as the sign-off runs it, on the drawn detector's extraction
lock: setup extract
	signoff sim $(CONFIG) loop --corner $(CORNER)

# TESTS
test: setup unit rtl cosim behav

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

rtl:
	$(PYTHON) bench/rtl/run.py

cosim:
	$(PYTHON) bench/cosim/check.py

behav:
	$(PYTHON) bench/behav/check.py

# SIGN-OFF
signoff: extract
	signoff run $(CONFIG)

signoff-detector: extract
	signoff run signoff/detector.toml

# DETECTOR LAYOUT
DRAWN := pfd gm integ fbdac comp retime
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >$*.magic.log 2>&1 \
		|| { cat $*.magic.log; exit 1; }
	test -s $@ || { cat build/layout/$*.magic.log; echo "layout/$*.tcl wrote no $@"; exit 1; }

# Magic's extraction of each cell, with its parallel units merged for simulation
extract: layout
	signoff extract -D simulated= signoff/detector.toml $(DRAWN)
	$(PYTHON) layout/merge.py $(DRAWN)

layout-plot: layout
	$(PYTHON_EXE) doc/plots/layout.py

pending:
	@cat signoff/pending

# BLOCK BENCHES, ONE CORNER
# Nominal only unless SAMPLES is set, on the drawn detector's extraction
BENCHES := dco reach detector divider bias refrx clkdrv pfd comp model
.PHONY: $(BENCHES:%=bench-%)

$(BENCHES:%=bench-%): bench-%: extract
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples $(SAMPLES)

# SWEEPS OUTSIDE CI
transfer:
	$(PYTHON) bench/detector_transfer.py

recovery:
	$(PYTHON) bench/detector_recovery.py

# LOGIC AND MODEL
logic-power:
	$(PYTHON) bench/rtl/power.py

# Stock flow of the logic and its report, in build/flow
flow:
	bash flow/run.sh --record

model:
	$(PYTHON) -m model.run

tie-sweep:
	$(PYTHON) -m model.run --tie-sweep

# CROSSINGS OUTSIDE CI
crossings:
	$(PYTHON) bench/crossings.py

crossings-dco:
	for cross in ss,1.71,-40,high ss,1.71,125,high ss,1.71,-40,low ss,1.71,125,low \
	             ff,1.89,-40,low ff,1.89,125,low ff,1.89,-40,high ff,1.89,125,high; do \
	    $(PYTHON) bench/dco.py --cross $$cross --reach || exit 1; \
	    $(PYTHON) bench/dco.py --cross $$cross || exit 1; \
	done

plots: setup
	$(PYTHON) doc/plots/lock_transient.py
	$(PYTHON) doc/plots/phase_noise.py
	$(PYTHON) doc/plots/startup.py

# The phase-noise plot and its record from the model bench's runs in RUN, of which the one with the most
# jitter is drawn; by default every corner of the last `signoff sim signoff/ligclk.toml model --corner
# tt,slow,fast -j 1`
RUN ?= $(wildcard build/signoff/ligclk.sim.model/spec/model/*/model)
phase-noise-plot:
	PHASE_NOISE_COMMAND='make phase-noise-plot RUN="$(RUN)"' $(PYTHON) doc/plots/phase_noise.py --run $(RUN)

clean:
	rm -rf build
