BENCHES := ac noise im3 selectivity step startup power
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sim test pytest signoff banks switches fit crossings

all: sim

# every bench of the channel at one corner, with its figures
sim:
	@for bench in $(BENCHES); do \
		signoff sim signoff/secaf.toml $$bench --corner $(CORNER) || exit 1; \
	done

# trim banks from the fitted values and the switch table
banks:
	python3 netlist/gen_trim_banks.py

switches:
	python3 netlist/characterise_switches.py
	python3 netlist/gen_trim_banks.py

# re-centres tt on code 6, on the transistor channel (minutes)
fit:
	python3 netlist/fit_banks.py

# the crossings of process, supply and temperature that CI does not run (minutes)
# a failed row still writes its page, so only a configuration error (exit 2) stops here
crossings:
	signoff run crossings/secaf_crossings.toml -j 8 -v || test $$? -eq 1
	python3 doc/gen_crossings.py

test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done
