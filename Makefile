CORNER ?= tt_025C_1v80
PYTHON ?= python3

.PHONY: all check test loop loop-full blocks supply tuning loop-behavioural loop-swaps plots signoff clean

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

loop-behavioural:
	$(PYTHON) benches/loop_behavioural.py

loop-swaps:
	$(PYTHON) benches/loop_swap.py

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
