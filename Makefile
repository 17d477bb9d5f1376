PYTHON ?= python3
SIGNOFF ?= signoff
LOCK_DIR ?= ../shared/lock
SHELL := /bin/bash

.PHONY: all cells extract signoff first second blocks test views lock clean

all: signoff

cells:
	$(PYTHON) -m flqgen --out build

extract: cells
	$(SIGNOFF) extract signoff/first.toml

# SIGN-OFF IN ORDER
# Each configuration runs only after the one before ended in SIGNOFF PASS or SIGNOFF OPEN. The verdict is read from
# the last line, because --only leaves SIGNOFF PARTIAL with exit status 0.
signoff: blocks

first: extract
	@$(call run_signoff,first)

second: first
	@$(call run_signoff,second)

blocks: second
	@$(call run_signoff,blocks)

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
	$(PYTHON) -m pytest -q tests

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
