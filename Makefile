PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

EXTRACTED_SOURCE := the extracted ovem_core with the other cells as schematics
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := railsweep startup refbuf_loop loop_gain carrier
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)__$(bench).log))
# the clock watch's timeout at every crossing, and its duty case
CROSSING_LOGS += $(foreach corner,$(CROSSING_CORNERS),build/crossings/$(corner)__clockstop.log) build/crossings/ff_cold__clockduty.log
AT_startup := --at ramp=1e-5
AT_refbuf_loop := --at cpin=5e-11

.PHONY: run test generated unit signoff pending gds extracted rules layout-plot crossings mismatch300 trim-mismatch dwell model-records FORCE

# the carrier at the set point, tt, from one whole-circuit run on the extracted core
run: extracted
	signoff sim benches/run.toml setpoint --corner tt --out build/run

test: generated unit rules signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: extracted
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

generated:
	$(PYTHON) cells/gen_network.py
	$(PYTHON) cells/gen_bandgap.py
	git diff --exit-code -- cells

gds:
	$(KLAYOUT_PYTHON) layout/ovem_core.py

# the netlist that signoff simulates: its own extraction passed through layout/extracted.py
extracted: gds
	signoff extract layout/magic.toml ovem_core --to build/magic
	$(PYTHON) layout/extracted.py build/magic/ovem_core.spice build/extracted/ovem_core_selft0.spice

rules: gds
	$(KLAYOUT_PYTHON) layout/rules.py build/gds/ovem_core.gds ovem_core

layout-plot: gds
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/gds/ovem_core.gds doc/ovem_core_layout.png

# records outside CI; a run that fails is recorded as it stands
crossings: $(CROSSING_LOGS)
	$(PYTHON) benches/record.py crossings --title "Blocks at the crossings of the ranges" --source "$(EXTRACTED_SOURCE)" \
		--command "make crossings" --output doc/crossings.rst $^

build/crossings/%.log: FORCE
	@mkdir -p build/crossings
	-signoff sim benches/crossings.toml $(word 2,$(subst __, ,$*)) --corner $(word 1,$(subst __, ,$*)) \
		$(AT_$(word 2,$(subst __, ,$*))) --out build/crossings/$* > $@ 2>&1

mismatch300:
	signoff sim signoff/ovem.toml mismatch --corner tt --samples 300 --out build/mismatch300 > build/mismatch300.log 2>&1
	$(PYTHON) benches/record.py samples --title "Reference spread over 300 samples" --source "$(EXTRACTED_SOURCE)" \
		--command "make mismatch300" --output doc/mismatch300.rst build/mismatch300/spec/mismatch vref_v rgood_frac

trim-mismatch:
	signoff sim signoff/ovem.toml trim_mismatch --corner tt --samples 20 --out build/trim_mismatch > build/trim_mismatch.log 2>&1
	$(PYTHON) benches/record.py samples --listing --title "Set point after the 27 C trim under mismatch" --source "$(EXTRACTED_SOURCE)" \
		--command "make trim-mismatch" --output doc/trim_mismatch.rst build/trim_mismatch/spec/trim_mismatch \
		code error_27c_pct error_cold_pct error_hot_pct

dwell:
	@mkdir -p build
	signoff sim signoff/ovem.toml dwell --corner tt,ss_cold,ff_hot --out build/dwell > build/dwell.log 2>&1
	$(PYTHON) benches/record.py figures --title "Carrier bench dwell" --command "make dwell" \
		--source "$(EXTRACTED_SOURCE)" --output doc/dwell.rst dwell build/dwell.log

# the loop model's records, from the block figures of one model bench run at tt
model-records:
	@mkdir -p build
	signoff sim signoff/ovem.toml model --corner tt --out build/model_record > build/model_record.log 2>&1
	$(PYTHON) model/records.py setpoint build/model_record/spec/model/tt/command.log --command "make model-records" \
		--source "$(EXTRACTED_SOURCE)" > doc/model_setpoint.rst
	$(PYTHON) model/records.py transfer build/model_record/spec/model/tt/command.log --command "make model-records" \
		--source "$(EXTRACTED_SOURCE)" > doc/model_transfer.rst
