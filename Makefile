CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
HEADERS := $(CORNERS:%=build/sweeps/%.spice)
PYTHON_EXE ?= /opt/eda/bin/python3
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_passives_low_cold ss_passives_low_hot ff_passives_high_cold ff_passives_high_hot
CROSSING_BENCHES := ac linearity temperature cmfb_loop converter_loop ptat_loop startup ptat_disturb

.PHONY: test unit signoff chain sweeps device-table core-gain core-currents drift-sensitivity crossings model-records datasheet-figures run-costs layout layout-png clean

test: unit signoff

unit:
	python3 -m unittest discover -s tests -v

# the pending list goes first, so that the verdict stays the last line
signoff: layout
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# simulating targets build the drawn cells first, since their rows run on the extraction
# the main job judges only the locked rows of its two benches; make test judges the wake-up rows
chain: layout
	signoff sim sweeps/chain.toml linearity chain --corner tt -j 2

sweeps: device-table core-gain core-currents

device-table: sweeps/device_table.txt

core-gain: sweeps/core_gain.txt

core-currents: sweeps/core_currents.txt

drift-sensitivity: sweeps/drift_sensitivity.txt

crossings: sweeps/crossings.txt

build/sweeps/%.spice: sweeps/corner_header.py
	@mkdir -p build/sweeps
	python3 sweeps/corner_header.py $* $@

sweeps/device_table.txt: sweeps/device_table.py $(HEADERS)
	@echo "Made by make device-table (sweeps/device_table.py) from the kit's models. Diode-connected devices, W = 4 um, drain current 0.1 uA or 2 uA per square." > $@.tmp
	@echo "" >> $@.tmp
	@echo "| corner | device | L (um) | I_D per square | V_GS (V) | V_TH (V) | gm/I_D (1/V) | V_DSAT (V) |" >> $@.tmp
	@echo "|---|---|---|---|---|---|---|---|" >> $@.tmp
	@for corner in $(CORNERS); do \
	  python3 sweeps/device_table.py build/sweeps/$$corner.spice build/sweeps/device_table_$$corner.sp > build/sweeps/device_table_$$corner.txt || exit 1; \
	  sed "s/^| /| $$corner | /" build/sweeps/device_table_$$corner.txt >> $@.tmp; \
	done
	@mv $@.tmp $@

sweeps/core_gain.txt: sweeps/core_gain.sp build/sweeps/tt.spice spice/gain_core.spice
	ngspice -b sweeps/core_gain.sp > build/sweeps/core_gain.log 2>&1 || (cat build/sweeps/core_gain.log; exit 1)
	@test -s $@

sweeps/core_currents.txt: sweeps/core_currents.py $(HEADERS) spice/gain_core.spice
	@echo "Made by make core-currents (sweeps/core_currents.py) from the schematic of every block, at codes 0 and 63. Currents in uA, summed over each branch's fingers; the trim share is the trim's part of one side's source current." > $@.tmp
	@echo "" >> $@.tmp
	@echo "| corner | code | tail | pedestal | pair half | cancel half | bleed p | bleed n | pedestal bleed | trim p | trim n | trim share p (%) | trim share n (%) |" >> $@.tmp
	@echo "|---|---|---|---|---|---|---|---|---|---|---|---|---|" >> $@.tmp
	@for corner in $(CORNERS); do \
	  python3 sweeps/core_currents.py $$corner build/sweeps/$$corner.spice spice/gain_core.spice build/sweeps/core_currents_$$corner >> $@.tmp || exit 1; \
	done
	@mv $@.tmp $@

sweeps/drift_sensitivity.txt: sweeps/drift_sensitivity.py build/sweeps/ss_cold.spice build/sweeps/ff_cold.spice benches/temperature.sp $(wildcard spice/*.spice)
	@echo "Made by make drift-sensitivity (python3 sweeps/drift_sensitivity.py --jobs 3) from the schematics spice/*.spice of commit $$(git log -1 --format=%h -- spice), each case a patched copy under build/sweeps/drift_sensitivity." > $@.tmp
	@echo "" >> $@.tmp
	python3 sweeps/drift_sensitivity.py --jobs 3 build/sweeps/drift_sensitivity ss_cold=build/sweeps/ss_cold.spice ff_cold=build/sweeps/ff_cold.spice >> $@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# each bench's runs go one corner after another, since runs of one bench share a folder
# the table records missed rows too, since signoff sim exits non-zero on any of them, the
# pending wide_gain_range of the ac bench included
build/crossings/%.txt: sweeps/crossings.toml $(wildcard spice/*.spice) benches/%.sp
	@mkdir -p build/crossings
	@rm -f $@.tmp
	@for corner in $(CROSSINGS); do \
	  signoff sim sweeps/crossings.toml $* --corner $$corner --samples 0 > build/crossings/$*.$$corner.log 2>&1 || echo "$* at $$corner: a row is missed or not measured (build/crossings/$*.$$corner.log)" >&2; \
	  grep -E '^row ' build/crossings/$*.$$corner.log >> $@.tmp || { echo "no row printed by $* at $$corner" >&2; exit 1; }; \
	done
	@mv $@.tmp $@

sweeps/crossings.txt: $(CROSSING_BENCHES:%=build/crossings/%.txt)
	@echo "Made by make crossings (signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0 for each bench and crossing) on the schematic of every block. Each line is the sign-off command's own row line." > $@.tmp
	@for bench in $(CROSSING_BENCHES); do echo "" >> $@.tmp; echo "$$bench:" >> $@.tmp; sed 's/^/    /' build/crossings/$$bench.txt >> $@.tmp; done
	@mv $@.tmp $@

# each corner's parameters come from the model bench with the corner's neighbours (sweeps/model_grid.toml),
# whose runs at the five corners share one folder
model-records: sweeps/model_records.txt

sweeps/model_records.txt: sweeps/model_records.py sweeps/model_grid.toml benches/model.py model/scalvo_model.sv model/scalvo_model_tb.sv layout
	@mkdir -p build/model
	signoff sim sweeps/model_grid.toml model --samples 0 -j 5 > build/model/records.log 2>&1 || { tail -20 build/model/records.log; exit 1; }
	@test "$$(grep -c -E '^model (tt|ss_cold|ss_hot|ff_cold|ff_hot): agreement_db=' build/model/records.log)" = 5 || { echo "the model bench printed no figures at some corner" >&2; exit 1; }
	python3 sweeps/model_records.py build/signoff/model_grid.sim.model/spec/model > $@.tmp
	@mv $@.tmp $@

# the tables of the datasheet, from the run that make test leaves; RUN names it
datasheet-figures:
	@test -n "$(RUN)" || { echo "name the run: make datasheet-figures RUN='...'" >&2; exit 1; }
	python3 doc/datasheet_figures.py build/signoff/scalvo "$(RUN)" > doc/datasheet_figures.rst.tmp
	@mv doc/datasheet_figures.rst.tmp doc/datasheet_figures.rst

# each bench's time in the whole run that make chain and make test leave
run-costs:
	python3 sweeps/run_costs.py build/signoff/scalvo build/signoff/scalvo_core "build/signoff/chain.sim.linearity+chain"

layout: build/layout/exponential_converter.gds build/layout/gain_core.gds

build/layout/exponential_converter.gds: layout/exponential_converter.py layout/draw.py
	$(PYTHON_EXE) layout/exponential_converter.py

build/layout/gain_core.gds: layout/gain_core.py layout/draw.py
	$(PYTHON_EXE) layout/gain_core.py

layout-png: doc/exponential_converter.png doc/gain_core.png

doc/%.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $*

clean:
	rm -rf build

include sweeps/plots.mk
