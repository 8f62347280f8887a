# ---------------------------------------------------------------------------
# Makefile: seskickstart benches, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
STARTUP := build/signoff/seskickstart.sim.startup

.PHONY: setup startup cold test unit signoff gmid clean

# python packages
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: start-up bench at typical, with its plot. A row still open at
# this corner (pg_delay_250mV) makes signoff sim exit 1, which make reports
# as ignored so that the plot is still drawn.
startup: setup
	-signoff sim signoff/seskickstart.toml startup --corner tt
	$(PYTHON) benches/plot.py startup $(STARTUP) build/startup.png

# cold transistor start-up from 0 V, too long for CI
cold: setup
	-signoff sim signoff/seskickstart.toml cold --corner tt --at vdd=0.3,0.6
	$(PYTHON) benches/plot.py cold build/signoff/seskickstart.sim.cold build/cold.png

# own code, then sign-off of every configuration
test: setup unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# gm/ID tables
gmid:
	$(PYTHON) gmid/gmid.py --jobs 8

clean:
	rm -rf build
