# dahrampulse build

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
SPICE_CELLS := idac_array
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS) $(SPICE_CELLS)))

.PHONY: all clean
all: $(NETLISTS)

# netlist one leaf cell
build/%.spice: xschem/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

# copy a hand-written leaf cell
build/idac_array.spice: src/idac_array.spice | build
	cp $< $@

build:
	mkdir -p build

clean:
	rm -rf build

.PHONY: test main
# unit tests of the project's measurements
test:
	python3 -m pytest -q tests

# whole generator at typical: one run of the main bench and a plot of its first pulse
main: all
	signoff sim signoff/pulsegen.toml main --corner tt
	python3 scripts/plot_main.py build/signoff/pulsegen.sim.main/spec/main/tt/main_sites.txt doc/main_pulse.png

.PHONY: layout
# drawn capacitor DAC and current DAC array from their Magic scripts
all: layout
layout: build/layout/cdac.gds build/layout/idac_array.gds
# Magic exits 0 even when the script stops on a Tcl error, so remove the old
# layout first, let the script write a partial name, and rename it only when
# the log shows no error and the script's last line.
build/layout/%.gds: layout/%.tcl layout/kit_cells.tcl | build
	@mkdir -p build/layout
	rm -f $@ build/layout/$*_partial.gds build/layout/$*.log
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@if grep -i -n "error" build/layout/$*.log; then \
	  echo "Magic reported an error in $<, see build/layout/$*.log"; exit 1; fi
	@grep -q "^$* written to $*_partial.gds" build/layout/$*.log || { \
	  echo "$< did not finish, see build/layout/$*.log"; exit 1; }
	@test -s build/layout/$*_partial.gds || { echo "no layout from $<, see build/layout/$*.log"; exit 1; }
	mv build/layout/$*_partial.gds $@

.PHONY: layout_picture
# pictures of the drawn blocks for the documents
layout_picture: build/layout/cdac.gds build/layout/idac_array.gds
	python3 scripts/plot_layout.py build/layout/cdac.gds doc/cdac_layout.png
	python3 scripts/plot_layout.py build/layout/idac_array.gds doc/idac_layout.png

.PHONY: step-check
# each whole-circuit bench at typical with its step cap as set and halved
step-check: all
	signoff sim signoff/pulsegen.toml main trim fast slow --corner tt --samples 0 --at step_scale=1,0.5

.PHONY: trim-codes
# trim bench at every corner with codes 31 and 63 beside the binary codes
trim-codes: all
	signoff sim signoff/pulsegen.toml trim --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at all_codes=1 --out build/trim_codes

.PHONY: crossings
# shortest block benches at the crossing corners, then doc/crossings.rst
CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_CORNERS := tt ss_cold ff_hot ss_bcs ff_wcs
CROSSINGS_BLOCKS := ls_up ls_down edge_detect pulse_latch bias_gen comparator cdac driver idac
# whole-generator benches and their corners; leave slow out with CROSSINGS_WHOLE=fast
CROSSINGS_WHOLE ?= fast slow
CROSSINGS_WHOLE_CORNERS := ss_bcs ff_wcs
CROSSINGS_JOBS ?= 2
crossings: $(NETLISTS)
	rm -rf build/crossings
	mkdir -p build/crossings
	git rev-parse --short HEAD > build/crossings/revision
	git status --porcelain --untracked-files=no > build/crossings/changes
	date -u '+%Y-%m-%d %H:%M UTC' > build/crossings/started
	date +%s > build/crossings/started_seconds
	for bench in $(CROSSINGS_WHOLE); do for corner in $(CROSSINGS_WHOLE_CORNERS); do \
	  echo "$(CROSSINGS_CONFIG) $$bench $$corner"; done; done > build/crossings/plan
	for corner in $(CROSSINGS_CORNERS); do for bench in $(CROSSINGS_BLOCKS); do \
	  echo "$(CROSSINGS_CONFIG) $$bench $$corner"; done; done >> build/crossings/plan
	xargs -P $(CROSSINGS_JOBS) -L 1 bash scripts/crossings_run.sh < build/crossings/plan
	date +%s > build/crossings/finished_seconds
	python3 scripts/crossings_table.py $(CROSSINGS_CONFIG) build/crossings doc/crossings.rst

.PHONY: results
# results table of the README from the last sign-off run of both configurations
RESULTS_RUN ?= the last signoff run in build/signoff
results:
	python3 scripts/results_table.py --run "$(RESULTS_RUN)" --document README.md \
	  --config signoff/pulsegen.toml --values build/signoff/pulsegen/spec/values.csv \
	  --config signoff/cdac.toml --values build/signoff/cdac/spec/values.csv \
	  --config signoff/idac.toml --values build/signoff/idac/spec/values.csv
	python3 scripts/run_cost.py build/signoff/pulsegen --page README.md \
	  --note "Wall seconds of each bench run of configuration \`signoff/pulsegen.toml\` in $(RESULTS_RUN), one ngspice thread a run."

.PHONY: model-records
# model bench at each corner, then every current code of the three ranges from the model
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
model-records: all
	rm -rf build/model_records
	mkdir -p build/model_records
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/pulsegen.toml model --corner $$corner --out build/model_records/sim_$$corner || exit 1; \
	done
	python3 scripts/model_records.py --corners $(MODEL_CORNERS) --revision $$(git rev-parse --short HEAD) \
	  --runs 'build/model_records/sim_{corner}/spec/model/{corner}'

.PHONY: plots
# datasheet curves from the last signoff run of the generator and the model records
PLOT_LABEL ?= signoff run of $(shell git rev-parse --short HEAD)
plots:
	python3 scripts/plot_results.py --runs build/signoff/pulsegen/spec \
	  --model build/model_records --label '$(PLOT_LABEL)'

.PHONY: cdac_merged
# extracted capacitor DAC with the MIM units of each slice merged into one
all: cdac_merged
cdac_merged: build/extracted/cdac_merged.spice
build/extracted/cdac.spice: build/layout/cdac.gds build/cdac.spice
	signoff extract signoff/cdac.toml cdac
	@test -s $@ || { echo "no extraction of the capacitor DAC"; exit 1; }
build/extracted/cdac_merged.spice: build/extracted/cdac.spice scripts/merge_mim.py
	python3 scripts/merge_mim.py $< $@

.PHONY: idac_merged
# extracted current DAC array with the units of each bit merged into one device
all: idac_merged
idac_merged: build/extracted/idac_array_merged.spice
build/extracted/idac_array.spice: build/layout/idac_array.gds build/idac_array.spice
	signoff extract signoff/idac.toml idac_array
	@test -s $@ || { echo "no extraction of the current DAC array"; exit 1; }
build/extracted/idac_array_merged.spice: build/extracted/idac_array.spice scripts/merge_units.py
	python3 scripts/merge_units.py $< $@
