# ---------------------------------------------------------------------------
# Makefile: seskickstart benches, tests and sign-off
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
STARTUP := build/signoff/seskickstart.sim.startup
DRAWN   := osc pump

.PHONY: setup layout startup cold tester recover crossings model testmode ctrl flow test unit signoff gmid clean

# python packages
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# drawn core, GDS and pictures under build/
layout: setup
	$(PYTHON) layout/core.py build/gds $(DRAWN)

# main job: start-up bench at typical, with its plot. signoff sim exits 1
# while a row is missed at this corner; the rows it printed as missed are
# named and the plot is still drawn.
startup: setup layout
	@mkdir -p build
	@signoff sim signoff/seskickstart.toml startup --corner tt | tee build/startup.log; \
	status=$${PIPESTATUS[0]}; \
	missed=$$(grep '^row ' build/startup.log | grep -v ', met' | cut -d, -f1 | cut -c5- | tr '\n' ' '); \
	if [ $$status -ne 0 ]; then echo "startup: rows printed as missed at tt: $${missed:-none named, signoff exited $$status}"; fi
	$(PYTHON) benches/plot.py startup $(STARTUP) build/startup.png

# cold transistor start-up from 0 V, too long for CI; nine runs at once
cold: setup layout
	@mkdir -p build
	@for corner in tt ss_cold ff_hot; do \
	  ( signoff sim signoff/seskickstart.toml cold --corner $$corner --at vdd=0.25,0.3,0.6 -j 3 \
	      --out build/signoff/cold.$$corner > build/cold.$$corner.log 2>&1; \
	    echo "cold $$corner exit $$?" ) & \
	done; wait
	@for corner in tt ss_cold ff_hot; do grep '^cold' build/cold.$$corner.log; done

# brown-out below the falling threshold and the restart, outside CI
recover: setup layout
	@mkdir -p build
	@signoff sim signoff/seskickstart.toml recover --at vdd=0.3 -j 3 \
	  --out build/signoff/recover > build/recover.log 2>&1; echo "recover exit $$?"
	@grep '^recover' build/recover.log

# start with en released 400 ns after the supply step, outside CI
tester: setup layout
	@mkdir -p build
	@for corner in tt ss_cold ff_hot; do \
	  ( signoff sim signoff/seskickstart.toml tester --corner $$corner --at vdd=0.3 -j 1 \
	      --out build/signoff/tester.$$corner > build/tester.$$corner.log 2>&1; \
	    echo "tester $$corner exit $$?" ) & \
	done; wait
	@for corner in tt ss_cold ff_hot; do grep '^tester' build/tester.$$corner.log; done

# shortest bench of each block at the crossed corners, outside CI
CROSSED  := ss_hot ff_cold ss_rc_low ff_rc_high
CROSSING := oscrun pumpload clamp pgood pgstart testpath modes
crossings: setup layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING); do for corner in $(CROSSED); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 2 \
	    > build/crossings/$$bench.$$corner.log 2>&1; \
	  echo "$$bench $$corner exit $$?"; grep '^row ' build/crossings/$$bench.$$corner.log; \
	done; done

# model table at every corner and input, and the load plot, outside CI.
# The model bench runs its decks one after another, so signoff runs one
# input at a time.
MODEL_CORNERS := tt:27 ss_cold:0 ff_hot:70
model: setup layout
	@mkdir -p build/model
	@for pair in $(MODEL_CORNERS); do corner=$${pair%%:*}; temp=$${pair##*:}; \
	  signoff sim signoff/seskickstart.toml model --corner $$corner --at vdd=0.25,0.3,0.4,0.6 -j 1 \
	    --out build/model/$$corner > build/model/model.$$corner.log 2>&1; echo "model $$corner exit $$?"; \
	  signoff sim signoff/seskickstart.toml pgood --corner $$corner --samples 30 --at temp=$$temp -j 2 \
	    --out build/model/pgood.$$corner > build/model/pgood.$$corner.log 2>&1; echo "pgood $$corner exit $$?"; \
	done
	@signoff sim signoff/seskickstart.toml loaded --corner tt --at temp=27 -j 1 \
	  --out build/model/loaded.tt > build/model/loaded.tt.log 2>&1; echo "loaded tt exit $$?"
	$(PYTHON) model/table.py build/model build/model doc/model_load.png

# own code, then sign-off of every configuration
test: setup unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# kick_test in Icarus inside ngspice with the whole macro at tt and 300 mV,
# from a discharged vout and from 50 mV below the rising threshold, outside CI
KICK_COSIM := build/kick_cosim.vvp

$(KICK_COSIM): benches/kick_cosim.sv rtl/kick_test.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -s kick_cosim -o $@ $^

testmode: setup layout $(KICK_COSIM)
	@signoff sim signoff/seskickstart.toml testmode --corner tt --at vdd=0.3 --at charged=0,1 -j 2 \
	  | tee build/testmode.log; exit $${PIPESTATUS[0]}

# test controller benches, and its flow with run folders in build/ctrl_flow
ctrl:
	$(PYTHON) tb/ctrl_sim.py

flow:
	$(PYTHON) flow/kick_flow.py

# gm/ID tables
gmid:
	$(PYTHON) gmid/gmid.py --jobs 8

clean:
	rm -rf build
