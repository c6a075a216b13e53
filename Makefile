CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: function test pytest layout plot signoff montecarlo crossings model-records control-netlist datasheet-plots clean

function: layout
	signoff sim signoff/itapek.toml function --corner tt

test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

layout: build/gds/core.gds

# the kit's PCell library writes and deletes a fixed file name in the temporary folder,
# so concurrent builds (the planted faults) each get a folder of their own
build/gds/core.gds: layout/core.py
	mkdir -p build/tmp
	TMPDIR=$(abspath build/tmp) KLAYOUT_PATH=$(KLAYOUT_PATH) $(LAYOUT_PYTHON) layout/core.py $@

# the layout picture in doc/, written from the GDS and committed
plot: build/gds/core.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(LAYOUT_PYTHON) layout/plot.py $< doc/core_layout.png 800

signoff: layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# mismatch spread of the peak error, outside CI
MONTECARLO_SAMPLES ?= 50

montecarlo: layout
	-signoff sim signoff/itapek.toml peak10k --corner tt --samples $(MONTECARLO_SAMPLES) --out build/montecarlo
	$(PYTHON) scripts/montecarlo.py build/montecarlo --corner tt --samples $(MONTECARLO_SAMPLES)

# model records, outside CI: the model against whole-circuit runs over 1 to 100 kHz, 50 to 300 mV
# and two envelopes, its error map, droop over temperature, and the 3 sigma error from the
# mismatch run of make montecarlo
MODEL_CORNERS := tt ss_cold ff_hot

model-records: layout
	@for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/itapek.toml modelrecords --corner $$corner --out build/model_records/$$corner || exit 1; \
	done
	$(PYTHON) model/records.py build/model_records --corners $(MODEL_CORNERS) \
		--montecarlo build/montecarlo --samples $(MONTECARLO_SAMPLES)

# each block's shortest bench at the crossings beyond the locked corners, outside CI
CROSSINGS := ff_hot_low ss_hot_low ss_cold_high ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := chargeloop loop bufferoffset testpin supply function

# every run is made, CROSSINGS_JOBS at a time, each into its own folder and log; the target fails at
# the end if any run failed
CROSSINGS_JOBS ?= 8

crossings: layout
	@mkdir -p build/crossings
	@printf '%s\n' $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(corner)/$(bench))) | \
		xargs -P $(CROSSINGS_JOBS) -n 1 sh -c 'signoff sim signoff/crossings/itapek_crossings.toml \
			$${0#*/} --corner $${0%/*} --out build/crossings/$$0 > build/crossings/$${0%/*}.$${0#*/}.log 2>&1 \
			|| { echo "crossing run $$0 failed"; exit 1; }'; \
	status=$$?; cat build/crossings/*.log; exit $$status

# the datasheet's curves, from the last make test and make model-records
datasheet-plots:
	$(PYTHON) doc/plots.py --values build/signoff/itapek/spec/values.csv \
		--droop build/signoff/itapek/spec/droop \
		--records build/model_records --testpin build/signoff/itapek/spec/testpin/tt \
		--spiceinit build/signoff/itapek/spice --out doc

# the control logic's transistor netlist, written again from a fresh flow run
control-netlist:
	$(PYTHON) flow/run.py --keep build/flow
	$(PYTHON) flow/control_netlist.py build/flow/6_final.v spice/control.spice

clean:
	rm -rf build
