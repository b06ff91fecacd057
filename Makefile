PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/ligclk.toml

.PHONY: all setup lock test unit rtl cosim behav signoff pending transfer recovery plots \
        logic-power model tie-sweep crossings crossings-dco \
        bench-dco bench-detector bench-divider bench-bias bench-refrx bench-clkdrv bench-pfd bench-comp clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# MAIN JOB
lock: setup
	$(PYTHON) bench/loop.py --corner $(CORNER)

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
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# BLOCK BENCHES, ONE CORNER
bench-%:
	$(PYTHON) bench/$*.py --corner $(CORNER)

# SWEEPS OUTSIDE CI
transfer:
	$(PYTHON) bench/detector_transfer.py

recovery:
	$(PYTHON) bench/detector_recovery.py

# LOGIC AND MODEL
logic-power:
	$(PYTHON) bench/rtl/power.py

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

clean:
	rm -rf build
