CORNER ?= tt
PYTHON ?= python3
export CORNER

.PHONY: all setup cosim dco dco-sweep divider saff phasegen crossings loop model logic logic-test pytest test signoff pending plots clean

all: cosim

setup:
	$(PYTHON) -m pip install -q numpy matplotlib pytest cocotb==2.0.1
	bash benches/cosim_build.sh

# LOGIC
cosim: build/cosim/nenfold_logic.so

build/cosim/nenfold_logic.so: $(wildcard rtl/*.sv) benches/cosim_build.sh
	bash benches/cosim_build.sh

logic-test:
	$(PYTHON) tests/logic/run.py

logic:
	$(PYTHON) benches/logic.py

# BLOCK BENCHES
dco:
	$(PYTHON) benches/dco.py

# Every code of the band near 5 GHz over 32 seeds at tt, four runs at a time; hours of CPU, recorded, not in CI.
dco-sweep:
	CORNER=tt $(PYTHON) benches/dco.py --every-code --seeds 1-32 --workers 4

divider:
	$(PYTHON) benches/divider.py

saff:
	$(PYTHON) benches/saff.py

phasegen:
	$(PYTHON) benches/phasegen.py

# Each block's shortest bench at the crossings of the supply, temperature and passive ranges, four ngspice runs at
# a time; recorded, not in CI. CROSSING and BENCH pick one of each.
crossings:
	$(PYTHON) benches/crossings.py --crossing $(or $(CROSSING),all) --bench $(or $(BENCH),all)

# LOOP MODEL
model:
	$(PYTHON) benches/pll.py model

# LOOP
loop: cosim
	$(PYTHON) benches/pll.py loop

plots:
	$(PYTHON) benches/plot_tuning.py
	$(PYTHON) benches/plot_loop.py

# CHECKS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run signoff/nenfold.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Every step runs whatever failed before it, so a failing test never hides signoff's verdict or the pending list.
test:
	@status=0; \
	$(MAKE) cosim || status=1; \
	$(MAKE) logic-test || status=1; \
	$(MAKE) pytest || status=1; \
	signoff run signoff/nenfold.toml || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
