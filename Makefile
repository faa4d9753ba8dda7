PYTHON ?= python3
JOBS ?= 8

.PHONY: all setup gmid inverter test signoff ci clean

all: gmid signoff

# Debian and PyPI packages that the project uses; ngspice, the kit and signoff come with the machine
setup:
	apt-get update -qq
	apt-get install -y -qq make
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy scipy matplotlib pytest

gmid:
	$(PYTHON) -m docalf.gmid sweep --workers $(JOBS)

inverter: gmid
	$(PYTHON) -m docalf.gmid inverter

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/docalf.toml

ci: test inverter signoff
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build tests/cases/*.npz
