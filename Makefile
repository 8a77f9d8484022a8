BENCHES := ac noise im3 selectivity step startup power model
DATASHEET_BENCHES := full_scale jammer psrr bank_law
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sim test pytest signoff run-% banks switches fit bank-law crossings layout layout-png mim-unit check-model \
	records jammer-sweep jammer-record trim-statistics noise-scaling plots wide-switch wide-plates

all: sim

# every bench of the channel at one corner, with its figures
sim: layout
	@for bench in $(BENCHES); do \
		signoff sim signoff/secaf.toml $$bench --corner $(CORNER) || exit 1; \
	done
	@for bench in $(DATASHEET_BENCHES); do \
		signoff sim signoff/secaf_datasheet.toml $$bench --corner $(CORNER) || exit 1; \
	done

# trim banks from the fitted values and the switch table
banks:
	python3 netlist/gen_trim_banks.py

switches:
	python3 netlist/characterise_switches.py
	python3 netlist/gen_trim_banks.py

# re-centres tt on code 6 in both modes on the transistor channel with biquad2 drawn and extracted
# (minutes); BANKS="secaf_trim_bank_c1q2 secaf_trim_bank_c2q2" refits those values alone, and
# FIT_OPTIONS=--schematic runs biquad2 from its schematic without redrawing it
fit:
	python3 netlist/fit_banks.py $(FIT_OPTIONS) $(BANKS)

# on-resistance of biquad2's wide-mode switches against 1 % of the resistor half, at 1.62 V
wide-switch:
	python3 netlist/check_wide_switch.py

# biquad1's disconnected half banks in the wide mode under 1.0 V jammers (minutes)
wide-plates:
	python3 netlist/check_wide_plates.py

# the banks' 16-code table that the model reads, from biquad2 drawn and extracted
bank-law: layout
	python3 netlist/gen_bank_law.py

# the crossings of process, supply and temperature that CI does not run (minutes)
# a failed row still writes its page, so only a configuration error (exit 2) stops here
crossings: layout
	signoff run crossings/secaf_crossings.toml -j 8 -v || test $$? -eq 1
	python3 doc/gen_crossings.py

# model fits and transistor IM3 at tt and the four ends of temperature and supply (minutes)
records: layout
	signoff run records/secaf_records.toml -j 2 || test $$? -eq 1

# long records on the fitted model, written to doc/
jammer-sweep: records
	python3 records/jammer_sweep.py

# the large-jammer bench at tt and at every crossing, beside the model of the last records run (minutes);
# JOBS=4 leaves cores free on a shared machine
JOBS ?= 8
jammer-record: layout
	signoff run records/secaf_jammer.toml -j $(JOBS) -v || test $$? -eq 1
	python3 doc/gen_jammer_record.py

trim-statistics: records
	python3 records/trim_statistics.py

# the noise stretch row against impedance level and resistor split, on the model
noise-scaling: records
	python3 records/noise_scaling.py

# the datasheet's plots and tables, from the last runs of both configurations and the crossings
plots:
	python3 doc/plot_response.py
	python3 doc/plot_corners.py
	python3 doc/plot_noise.py
	python3 doc/plot_trim.py
	python3 doc/gen_sections.py
	python3 doc/gen_datasheet.py

# the drawn blocks, each by its own script, then the top cell from their GDS, written to build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := secaf_biquad2 secaf_biquad1 secaf_buffer secaf_bias secaf
layout:
	mkdir -p build/layout
	@for block in $(DRAWN); do $(MAGIC) layout/$$block.tcl || exit 1; done

# one trim unit of each biquad2 bank, its squares strapped as in the array, extracted alone at the
# drawn contact coverage and the default
mim-unit:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/mim_unit.tcl

# the model fitted at tt, held to the Butterworth match
check-model: layout
	python3 benches/check_model.py

# the layout picture for the README, from the GDS, by the Python that carries the klayout module
layout-png: layout
	$(PYTHON_EXE) doc/plot_layout.py

test: pytest layout signoff
	@echo "signoff/pending:"
	@cat signoff/pending

pytest:
	python3 -m pytest -q tests

# the drawn leaves side by side, since their DRC and LVS run on one thread each, then the channel's
# configurations side by side; make prints each run's output whole, with its time
LEAVES := $(filter-out signoff/secaf.toml signoff/secaf_datasheet.toml signoff/secaf_large_signal.toml,$(CONFIGS))
CHANNEL := $(filter-out $(LEAVES),$(CONFIGS))
EACH ?= 2
signoff:
	@$(MAKE) --no-print-directory -k -O -j 5 EACH=2 $(LEAVES:signoff/%.toml=run-%); leaves=$$?; \
		$(MAKE) --no-print-directory -k -O -j 3 EACH=3 $(CHANNEL:signoff/%.toml=run-%); channel=$$?; \
		test $$leaves -eq 0 -a $$channel -eq 0

# the faults' builds run make again inside signoff, so this make's job server is not handed down
run-%:
	@start=$$(date +%s); env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml -j $(EACH); status=$$?; \
		echo "time signoff/$*.toml: $$(( $$(date +%s) - start )) s"; exit $$status
