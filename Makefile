# vigor-tap build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all netlists rtl fit sweeps datasheet plots test pytest signoff chain_typ layout layout_png sheet_png crossings clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits 0 on a failed netlist, so check for the subcircuit line
# the port order of each subcircuit comes from its symbol
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "netlist of $* failed"; rm -f $@; exit 1; }

# Short timers for the transistor chain runs, in clock cycles. A 50 ns clock holds each word of
# a move for 100 ns, which the free end of a released stage needs at -5 dBm.
RTL_DWELL ?= 80
RTL_RETRY ?= 400
RTL_SETTLE ?= 2

rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s stage_search_cosim -P stage_search_cosim.DWELL_CYCLES=$(RTL_DWELL) \
		-P stage_search_cosim.RETRY_CYCLES=$(RTL_RETRY) -P stage_search_cosim.SETTLE_CYCLES=$(RTL_SETTLE) \
		-o build/rtl/stage_search_short.vvp \
		rtl/stage_search.sv rtl/sim/stage_search_cosim.sv

# the model bench at tt, then the stage fit's page from its grid
fit: all
	signoff sim signoff/vigor_tap.toml model --corner tt --out build/sim/model_tt
	python3 -m model.stage_fit --grid build/sim/model_tt/spec/model/tt/stage_grid.csv --temp 27 --corner tt \
		--report doc/stage_fit.md

# PCE and current into 1.2 V against input power on the drawn core, for the datasheet. Each
# signoff sim runs its powers in parallel, so the corners and testbenches take turns.
SWEEP_POWERS := -20,-18,-16,-14,-12,-10,-8,-6,-4,-2,0
SWEEP_CORNERS := tt ss_cold ff_hot

sweeps: all
	@rm -rf build/sweeps && mkdir -p build/sweeps
	@for bench in sweep_pce sweep_irail; do for corner in $(SWEEP_CORNERS); do \
		signoff sim benches/sweeps.toml $$bench --corner $$corner --at pin=$(SWEEP_POWERS) \
			--out build/sweeps/$$corner/$$bench > build/sweeps/$$corner.$$bench.log 2>&1 \
			|| { echo "sweeps: $$bench at $$corner failed"; touch build/sweeps/failed; }; \
	done; done; test ! -e build/sweeps/failed

# Python tests of the project's own measurements and fit
pytest:
	python3 -m pytest -q tests

# The drawn blocks' own configurations run beside vigor_tap's, each into its own log, and
# their logs are printed once vigor_tap's run has ended.
ANALOG_CONFIGS := signoff/rect_core.toml signoff/stage_select.toml

# every check of the sign-off, then the open items and the run times of each bench
signoff: all
	@mkdir -p build/logs; status=0; \
	for config in $(ANALOG_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; \
	signoff run signoff/vigor_tap.toml || status=$$?; \
	wait; \
	for config in $(ANALOG_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/logs/$$name.log; \
		test "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== time steps and CPU of each bench run"; \
	bash benches/run_times.sh build/signoff/vigor_tap/spec || status=1; \
	exit $$status

test: all pytest signoff

# the whole chain at typical, searched to its settled count
chain_typ: all
	signoff sim signoff/vigor_tap.toml chain_typ --corner tt

# datasheet plots from the sign-off's values and run folders and from make sweeps (needs requirements-doc.txt)
DATASHEET_VALUES ?= build/signoff/vigor_tap/spec/values.csv
DATASHEET_SEARCH ?= build/signoff/vigor_tap/spec/model/tt/search/search_results.json

datasheet: plots
	python3 doc/datasheet_plots.py --sweeps build/sweeps --values $(DATASHEET_VALUES) --search $(DATASHEET_SEARCH)

# datasheet plot of the last chain_typ run (needs requirements-doc.txt)
plots:
	python3 doc/plot_chain.py build/signoff/vigor_tap.sim.chain_typ/spec/chain_typ/tt/chain.dat doc/chain_typ.png \
		"chain_typ at tt: cold start at -5 dBm, search to its settled count (extracted core)"

# rect_core, and the switches alone for the drops testbench, drawn by one Magic script
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	rm -f build/layout/rect_core.gds build/layout/stage_select.gds
	$(MAGIC) layout/rect_core.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	@grep -E '^(rect_core|stage_select):' build/layout/magic.log || true
	@test -s build/layout/rect_core.gds && test -s build/layout/stage_select.gds || \
		{ cat build/layout/magic.log; echo "layout of rect_core failed"; exit 1; }

# picture of the drawn core for the docs
layout_png: layout
	klayout -zz -rd gds=build/layout/rect_core.gds -rd png=doc/rect_core.png -r layout/png.py

# pictures of two drawn sheets for the datasheet, rendered headless (needs xvfb-run)
SHEET_PNGS := doc/rect_stage_sheet.png doc/comparator_sheet.png

sheet_png: $(SHEET_PNGS)

doc/%_sheet.png: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build $(HOME)/.xschem
	rm -f $@
	xvfb-run -a -s '-screen 0 2400x1600x24' xschem --rcfile xschem/xschemrc -q --tcl 'set dark_colorscheme 0' \
		--command 'xschem zoom_full; xschem print png $@ 1600 1000; exit' $< > build/$*_sheet.log 2>&1
	@test -s $@ || { cat build/$*_sheet.log; echo "picture of $* failed"; exit 1; }

# each block's shortest testbench at the crossings of the specified ranges, one corner a job
CROSSINGS := ss_cold_low_rc ff_hot_high_rc ss_hot ff_cold
CROSSING_BENCHES := pce irail10 drops refstart thresholds slowstart clampiv clampstab iq

crossings: all
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		( for bench in $(CROSSING_BENCHES); do \
			signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner/$$bench \
				> build/crossings/$$corner.$$bench.log 2>&1 || { echo "crossings: $$bench at $$corner failed"; touch build/crossings/failed; }; \
			grep "^$$bench " build/crossings/$$corner.$$bench.log; \
		done ) & \
	done; wait; test ! -e build/crossings/failed

clean:
	rm -rf build

# the search through the stock OpenROAD flow, with its slack at both corners and its routing violations
.PHONY: flow flow_png

flow:
	python3 flow/run.py

# picture of the routed search for the docs (needs requirements-doc.txt)
flow_png: flow
	python3 flow/layout_png.py build/flow/reports/sky130hd/stage_search/base/final_all.webp.png doc/stage_search_layout.png
