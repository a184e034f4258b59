CORNER ?= tt_025C_1v80
PYTHON ?= python3

.PHONY: all check test loop loop-full blocks supply tuning loop-behavioural loop-swaps plots crossings signoff clean ramp logic

all: loop

check:
	$(PYTHON) -m pytest -q tests

test: check signoff

signoff:
	signoff run signoff/kirlock.toml

loop:
	$(PYTHON) benches/blocks.py loop --corner $(CORNER)

loop-full:
	$(PYTHON) benches/blocks.py full --corner $(CORNER)

blocks:
	$(PYTHON) benches/blocks.py blocks --corner $(CORNER)

supply:
	$(PYTHON) benches/supply.py --corner $(CORNER)

tuning:
	mkdir -p build/tuning
	$(PYTHON) benches/bench.py benches/vco_sweep.sp --corner $(CORNER) --out build/tuning > build/tuning/$(CORNER).txt

logic:
	$(PYTHON) benches/logic.py logic

# the whole 10 ms ramp, 1,000,000 reference cycles, about 20 minutes of CPU
ramp:
	mkdir -p build/ramp/$(CORNER)
	SIGNOFF_DIR=$(CURDIR)/build/ramp/$(CORNER) $(PYTHON) benches/logic.py model tests/cases/plant_$(CORNER).toml --ramp 1000000 > build/ramp/$(CORNER).txt

loop-behavioural:
	$(PYTHON) benches/loop_behavioural.py

loop-swaps:
	$(PYTHON) benches/loop_swap.py

plots:
	$(PYTHON) doc/plots.py

crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
