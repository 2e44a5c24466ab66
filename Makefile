PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: setup chain test pytest signoff bench stimulus step-check crossed layout layout-png rtl flow plots cosim \
	noisy-chain noisy-chain-long

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole chain at one corner: stop times, walk and arming margin
chain: setup layout cosim
	signoff sim signoff/odiris.toml chain --corner $(CORNER)
	@cat build/signoff/odiris.sim.chain/spec/chain/$(CORNER)/post.log

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# DRAWN CELLS
# Magic writes rppd without EXTBlock, which the post step adds.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
DRAWN := tia replica

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/rows.tcl layout/extblock.py
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	$(PYTHON_EXE) layout/extblock.py $@

$(DRAWN:%=build/layout/%.gds): | build/layout

build/layout:
	mkdir -p $@

layout-png: $(DRAWN:%=doc/%_layout.png)

# datasheet curves from the last signoff run of the whole circuit
plots: setup layout-png
	$(PYTHON) -m odiris.plots build/signoff/odiris doc

doc/%_layout.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# START-UP LOGIC FOR D_COSIM
COSIM := build/offset_search_cosim.vvp

cosim: $(COSIM)

$(COSIM): benches/offset_search_cosim.sv rtl/offset_search.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

signoff: layout cosim
	@cat signoff/pending
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		signoff run $$config || exit 1; \
	done

# one bench at one corner, for example make bench BENCH=tia_ac
bench: layout cosim
	signoff sim signoff/odiris.toml $(BENCH) --corner $(CORNER)

stimulus:
	$(PYTHON) -m odiris.chain_cases > benches/chain_stimulus.sp
	$(PYTHON) -m odiris.chain_cases --found-only > benches/mismatch_chain_stimulus.sp

# the chain again with every time step halved; the walk must move by less than 2 ps
step-check: setup layout cosim
	$(PYTHON) -m odiris.step_check

# every block's benches and the chain at corners that cross the locked ones, outside CI
CROSSED := ss_cold_high,ff_hot_low,ff_hot_high,ss_hot_bcs,ff_cold_wcs,sf_hot_low,fs_hot_low
CROSSED_BENCHES := tia_ac tia_noise loop_tia loop_replica trim arming latch timing startup power chain

crossed: setup layout cosim
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0

# the noisy chain with 40 windows of each stop case at tt and ss_hot, and with 200 at tt, outside CI
noisy-chain: setup layout cosim
	signoff sim benches/noisy.toml noisy_chain_full --corner tt,ss_hot --samples 0 --out build/noisy_chain_full

noisy-chain-long: setup layout cosim
	signoff sim benches/noisy.toml noisy_chain_long --corner tt --samples 0 --out build/noisy_chain_long

# START-UP LOGIC
rtl:
	SIGNOFF_DIR=build/rtl bash benches/rtl.sh

flow:
	SIGNOFF_DIR=build/flow bash flow/run.sh
