PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: setup chain test pytest signoff bench stimulus step-check

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole chain at one corner: stop times, walk and arming margin
chain: setup
	signoff sim signoff/odiris.toml chain --corner $(CORNER)
	@cat build/signoff/odiris.sim.chain/spec/chain/$(CORNER)/post.log

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@cat signoff/pending
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		signoff run $$config || exit 1; \
	done

# one bench at one corner, for example make bench BENCH=tia_ac
bench:
	signoff sim signoff/odiris.toml $(BENCH) --corner $(CORNER)

stimulus:
	$(PYTHON) -m odiris.chain_cases > benches/chain_stimulus.sp

# the chain again with every time step halved; the walk must move by less than 2 ps
step-check: setup
	$(PYTHON) -m odiris.step_check
