PYTHON ?= python3
SIGNOFF ?= signoff
CELLS_CONFIG = signoff/qapg.toml
BLOCKS_CONFIG = signoff/blocks.toml
LOCK_DIR ?= ../shared/lock

.PHONY: all cells extract signoff test views lock clean

all: cells extract signoff

cells:
	$(PYTHON) -m flqgen --out build

extract: cells
	$(SIGNOFF) extract $(CELLS_CONFIG)

signoff: cells
	$(SIGNOFF) run $(CELLS_CONFIG)
	$(SIGNOFF) run $(BLOCKS_CONFIG)

test:
	$(PYTHON) -m pytest -q tests

# Copy the views just built over the committed ones, to commit them after a change of the generator.
views: cells
	cp build/spice/*.spice spice/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# Copy the locked limits of the specification into the project.
lock:
	rsync -rl --exclude pending $(LOCK_DIR)/ .

clean:
	rm -rf build
