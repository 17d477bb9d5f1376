PYTHON ?= python3
SIGNOFF ?= signoff
OPENROAD ?= openroad
THREADS ?= $(shell nproc)
KIT_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOCK_DIR ?= ../shared/lock
SHELL := /bin/bash

.PHONY: all cells extract flq_first signoff first second blocks test views lock clean study-chain study-retention study-keeper-write

all: signoff

cells:
	$(PYTHON) -m flqgen --out build

extract: cells
	$(SIGNOFF) extract signoff/first.toml

# SIGN-OFF IN ORDER
# Each configuration runs only after the one before ended in SIGNOFF PASS or SIGNOFF OPEN. The verdict is read from
# the last line, because --only leaves SIGNOFF PARTIAL with exit status 0.
signoff: blocks

first: extract flq_first
	@$(call run_signoff,first)

second: first
	@$(call run_signoff,second)

blocks: second
	@$(call run_signoff,blocks)

# ROUTED BLOCKS
# One OpenROAD script a step, each reading the database that the step before wrote. Every step's wall and CPU time
# goes to times.txt beside its log.
FIRST_CELLS = flq_bufn_1 flq_bufp_1 flq_xor2n_1 flq_and2n_1 flq_tap_1

flq_first: cells
	@[ -n "$(PDK_ROOT)" ] || { echo "make: PDK_ROOT is not set, so the kit's LEF and GDS can't be found" >&2; exit 1; }
	@[ -n "$(FLOW_HOME)" ] || { echo "make: FLOW_HOME is not set, so the platform's layer map can't be found" >&2; exit 1; }
	@rm -rf build/blocks/flq_first
	@$(call openroad_step,flq_first,1_floorplan)
	@$(call openroad_step,flq_first,2_pdn)
	@$(call openroad_step,flq_first,3_place)
	@$(PYTHON) blocks/flow/place_report.py build/blocks/flq_first/3_place.log
	@$(call openroad_step,flq_first,4_route)
	@$(PYTHON) blocks/flow/route_report.py build/blocks/flq_first/4_route.log build/blocks/flq_first/4_route_drc.rpt
	@$(call openroad_step,flq_first,5_output)
	@$(call stream_out,flq_first,$(FIRST_CELLS))

define openroad_step
echo "flow: $(1) $(2)"; \
mkdir -p build/blocks/$(1); \
PROJECT_DIR=$(CURDIR) BLOCK_DIR=$(CURDIR)/blocks/$(1) OUT_DIR=$(CURDIR)/build/blocks/$(1) THREADS=$(THREADS) \
/usr/bin/time -a -o build/blocks/$(1)/times.txt -f "$(2) %e s wall, %U s user, %S s system" \
$(OPENROAD) -no_init -exit blocks/flow/$(2).tcl > build/blocks/$(1)/$(2).log 2>&1 || \
    { tail -n 20 build/blocks/$(1)/$(2).log >&2; echo "make: step $(2) of $(1) failed" >&2; exit 1; }; \
grep "^flow:" build/blocks/$(1)/$(2).log || true
endef

define stream_out
echo "flow: $(1) gds"; \
/usr/bin/time -a -o build/blocks/$(1)/times.txt -f "gds %e s wall, %U s user, %S s system" \
$(PYTHON) blocks/flow/gds.py --def build/blocks/$(1)/$(1).def --top $(1) --out build/blocks/$(1)/$(1).gds \
    --map $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.map \
    --lef $(KIT_CELLS)/lef/sg13g2_tech.lef --lef $(KIT_CELLS)/lef/sg13g2_stdcell.lef --gds $(KIT_CELLS)/gds/sg13g2_stdcell.gds \
    $(foreach cell,$(2),--lef lef/$(cell).lef --gds build/gds/$(cell).gds)
endef

define run_signoff
log=build/signoff-$(1).out; \
$(SIGNOFF) run signoff/$(1).toml | tee $$log; \
status=$${PIPESTATUS[0]}; \
verdict=$$(tail -n 1 $$log); \
case "$$verdict" in \
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || { echo "make: signoff exited $$status on signoff/$(1).toml" >&2; exit 1; } ;; \
    "SIGNOFF "*) echo "make: signoff/$(1).toml ended in $${verdict%% (*}" >&2; exit 1 ;; \
    *) echo "make: no verdict from signoff on signoff/$(1).toml" >&2; exit 1 ;; \
esac
endef

test:
	$(PYTHON) -m pytest -q -rx tests

# STUDIES
# Run by hand only: neither all nor CI depends on them. STUDY_CORES caps the ngspice runs side by side.
STUDY_CORES ?= 3
CHAIN_CORNER ?= fast_1p32V_m40C
CHAIN_SAMPLES ?= 50
KEEPER_CORNERS ?= fast_1p32V_m40C slow_1p08V_125C sf_1p32V_m40C sf_1p08V_125C fs_1p32V_m40C fs_1p08V_125C
KEEPER_SAMPLES ?= 50
KEEPER_OUT ?= build/signoff/keeper_write

study-chain: cells
	@status=0; \
	$(SIGNOFF) sim signoff/studies/chain_ff.toml chain_ff --corner $(CHAIN_CORNER) --samples $(CHAIN_SAMPLES) \
	    -j $(STUDY_CORES) --out build/signoff/chain_ff.$(CHAIN_CORNER) || status=$$?; \
	$(PYTHON) benches/mismatch/failing_samples.py build/signoff/chain_ff.$(CHAIN_CORNER) --samples $(CHAIN_SAMPLES) \
	    --extra worst_stage,worst_bit,out_high_min_pct,out_low_max_pct && exit $$status

# One signoff run a corner, so that times.txt holds each corner's core-seconds.
study-keeper-write: cells
	@mkdir -p $(KEEPER_OUT); \
	rm -f $(KEEPER_OUT)/times.txt; \
	status=0; \
	for corner in $(KEEPER_CORNERS); do \
	    /usr/bin/time -a -o $(KEEPER_OUT)/times.txt -f "$$corner %e s wall, %U s user, %S s system" \
	    $(SIGNOFF) sim signoff/studies/keeper_write.toml keeper_write --corner $$corner --samples $(KEEPER_SAMPLES) \
	        -j $(STUDY_CORES) --out $(KEEPER_OUT)/$$corner || status=$$?; \
	done; \
	cat $(KEEPER_OUT)/times.txt; \
	$(PYTHON) benches/holding/write_samples.py $(foreach corner,$(KEEPER_CORNERS),$(KEEPER_OUT)/$(corner)) \
	    --samples $(KEEPER_SAMPLES) && exit $$status

# The retention grid runs signoff sim at every corner, with PC stopped low and high for 10 us to 10 ms, and prints
# one table.
study-retention: cells
	$(PYTHON) benches/retention/grid.py . --jobs $(STUDY_CORES)

# Copy the views just built over the committed ones, to commit them after a change of the generator.
views: cells
	cp build/cdl/*.cdl cdl/
	cp build/spice/*.spice spice/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# Copy the locked limits of the specification into the project.
lock:
	rsync -rl --exclude pending $(LOCK_DIR)/ .

clean:
	rm -rf build
