BENCHES := ac noise im3 selectivity step startup power
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sim test pytest signoff banks

all: sim

# every bench of the channel at one corner, with its figures
sim:
	@for bench in $(BENCHES); do \
		signoff sim signoff/secaf.toml $$bench --corner $(CORNER) || exit 1; \
	done

banks:
	python3 netlist/gen_trim_banks.py

test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done
