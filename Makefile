# himosc build

LEAVES := himosc_ctrl himosc_bias himosc_ladder himosc_follower \
          himosc_comparator himosc_charge himosc_tcap himosc_latch
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
DRAWN := himosc_tcap himosc_comparator himosc_charge
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
CORE := build/gds/himosc_core.gds
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --preinit 'set top_is_subckt 1; set undo_type memory'
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlists layouts extraction rules pictures datasheet plots freq crossed model-sweep model-yield model-jitter test check clean

all: netlists layouts freq

netlists: $(NETLISTS)

layouts: $(LAYOUTS) $(CORE)

# netlist one leaf; xschem needs a .xschem folder in HOME
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	cd xschem && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch >/dev/null 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no netlist for $*"; rm -f $@; exit 1; }

# draw one cell with its Magic script, in an empty folder so that no old .mag is loaded
build/gds/%.gds: layout/%.tcl
	@rm -rf build/gds/$*.magic $@
	@mkdir -p build/gds/$*.magic
	cd build/gds/$*.magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl >magic.log 2>&1
	@test -s build/gds/$*.magic/$*.gds || { echo "Magic wrote no GDS for $* (build/gds/$*.magic/magic.log)"; exit 1; }
	mv build/gds/$*.magic/$*.gds $@

# cells drawn by the row planners
build/gds/himosc_comparator.gds: layout/rows.tcl layout/devices.tcl
build/gds/himosc_charge.gds: layout/compact.tcl layout/devices.tcl

# the core places the drawn cells from their GDS files
$(CORE): $(LAYOUTS)

# the core's extraction with each capacitor gate counted once, which its configuration signs off
extraction: build/extracted/himosc_core_own.spice

build/extracted/magic/himosc_core.spice: $(CORE) $(NETLISTS) spice/himosc_core.spice signoff/himosc_core.toml
	signoff extract -D own_extraction= signoff/himosc_core.toml himosc_core --to build/extracted/magic --out build/signoff/himosc_core.extract

build/extracted/himosc_core_own.spice: build/extracted/magic/himosc_core.spice layout/core_extraction.py
	python3 layout/core_extraction.py $< $@

# own checks of LU.b and the wide-metal spacing rules
rules: $(LAYOUTS) $(CORE)
	@for gds in $(LAYOUTS) $(CORE); do \
	  python3 layout/rules.py latchup $$gds && python3 layout/rules.py wide-spacing $$gds || exit 1; \
	done

# layout pictures in doc/, from the drawn cells and the core
pictures: $(LAYOUTS) $(CORE)
	@for cell in $(DRAWN) himosc_core; do python3 layout/plot_layout.py cell build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# datasheet table and plots from a signoff run folder, with the commit that the run was made on
RUN ?= build/signoff/himosc
datasheet:
	@test -n "$(COMMIT)" || { echo "give the run's commit: make datasheet RUN=$(RUN) COMMIT=..."; exit 1; }
	python3 doc/datasheet_table.py $(RUN) $(COMMIT)

plots:
	@test -n "$(COMMIT)" || { echo "give the run's commit: make plots RUN=$(RUN) COMMIT=..."; exit 1; }
	python3 doc/plots.py $(RUN) $(COMMIT) $(PLOT_FLAGS)

# range A frequency at typical, two runs side by side without the mismatch samples: on the core's
# own extraction, which every whole-circuit bench simulates, and on Magic's netlist of the core as
# it comes (-D own_extraction= leaves signoff to extract the core itself), in which the timing
# capacitor's gate area is counted twice on vcap. signoff sim exits non-zero on any missed row, the
# listed bias ripple too, so its status is not taken here: make check judges the rows, and this
# target fails only when a run gave no frequency.
FREQ_SIM := signoff sim signoff/himosc.toml freq_a --corner tt --samples 0 --at vdd=3.0 --at temp=27
freq: netlists layouts extraction
	@mkdir -p build
	@echo "freq_a at tt, 3.0 V, 27 C, on the core's own extraction and on Magic's netlist, side by side"
	@$(FREQ_SIM) --out build/signoff/freq >build/freq.log 2>&1 & \
	  $(FREQ_SIM) -D own_extraction= --out build/signoff/freq_magic >build/freq_magic.log 2>&1; \
	  wait
	@cat build/freq.log
	@for log in build/freq.log build/freq_magic.log; do \
	  grep -q "freq_hz=" $$log || { cat $$log; echo "freq_a gave no range A frequency ($$log)"; exit 1; }; \
	done
	@echo "range A at tt: $$(grep -o 'freq_hz=[0-9.e+]*' build/freq.log | head -1 | cut -d= -f2) Hz on the" \
	  "core's own extraction (schematic, core extracted: reference, control, ladder, followers and latch" \
	  "from their schematics); $$(grep -o 'freq_hz=[0-9.e+]*' build/freq_magic.log | head -1 | cut -d= -f2) Hz" \
	  "on Magic's netlist of the core as it comes, with the capacitor's gate area counted twice"

# block benches and freq_a at the crossed corners, read by hand and outside CI
CROSSED := ss_res_bcs,ff_res_wcs,ss_cold_high,ff_hot_low
crossed: netlists
	@for bench in latch_logic follower_ac comparator_delay charge_legs bias_start freq_a; do \
	  signoff sim signoff/crossed/himosc_crossed.toml $$bench --corner $(CROSSED) --samples 0 || exit 1; \
	done

# model records outside CI, written up in doc/model.rst
MODEL_CORNERS := tt ss_cold ff_hot
comma := ,
SWEEP_TEMPS := -20,-15,-10,-5,0,5,10,15,20,25,30,35,40,45,50,55,60,65,70,75,80,85

# frequency against temperature from the model's parameters alone, both ranges, all corners in
# one run; MODEL_JOBS sets signoff's workers (make model-sweep MODEL_JOBS=8 on an idle 8-core machine)
MODEL_JOBS ?= 2
model-sweep: netlists layouts
	signoff sim signoff/himosc.toml model_params --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) --samples 0 --at temp=$(SWEEP_TEMPS) -j $(MODEL_JOBS) --out build/model/sweep
	python3 -m model.records sweep build/model/sweep.csv build/model/sweep

# 1000 draws from ten fixed-seed mismatch samples of the block benches, at typical and moved to the slow and fast corners at 3.0 V, 27 C
model-yield: netlists layouts
	signoff sim signoff/himosc.toml model_params --corner tt --samples 10 -j $(MODEL_JOBS) --out build/model/yield_samples
	signoff sim signoff/himosc.toml model_params --corner ss_cold,ff_hot --samples 0 --at vdd=3.0 --at temp=27 -j $(MODEL_JOBS) --out build/model/yield_corners
	python3 -m model.records yield build/model/yield_samples build/model/yield_corners

# period and long-term jitter estimates from .noise
model-jitter: netlists layouts
	signoff sim signoff/himosc.toml model_noise --corner tt,ss_cold,ff_hot --samples 0 -j $(MODEL_JOBS) --out build/model/jitter

# unit tests of the project's own measurement code
test:
	python3 -m pytest -q tests

# every configuration, whole: the whole circuit's run on all cores, and beside it the drawn cells'
# and the core's own configurations and the range A run on Magic's netlist, one after another, whose
# log follows the whole circuit's
SIDE_CONFIGS := $(filter-out signoff/himosc.toml %.limits.toml,$(CONFIGS))
check: netlists layouts extraction test rules
	@status=0; \
	( for config in $(SIDE_CONFIGS); do \
	    echo "== signoff run $$config"; signoff run $$config || exit 1; \
	  done; \
	  echo "== freq_a at tt on Magic's netlist of the core"; \
	  $(FREQ_SIM) -D own_extraction= --out build/signoff/freq_magic >build/freq_magic.log 2>&1; \
	  grep "^freq_a" build/freq_magic.log || { cat build/freq_magic.log; exit 1; } \
	) >build/check_side.log 2>&1 & side=$$!; \
	echo "== signoff run signoff/himosc.toml"; \
	signoff run signoff/himosc.toml || status=1; \
	wait $$side || status=1; \
	cat build/check_side.log; \
	exit $$status

clean:
	rm -rf build
