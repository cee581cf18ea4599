PYTHON ?= python3
CONFIG := signoff/lentriadc.toml
LOGIC := build/logic
CORNER ?= tt

.PHONY: all packages logic levels mismatch figure figures budget flow logic-power reset-run test pytest rtl-test signoff sizing array benches crossings layout layout-map layout-figure clean

all: levels

# the python packages that the scripts import, matplotlib aside (plots only)
PACKAGES := build/packages.stamp

packages: $(PACKAGES)

$(PACKAGES):
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy pytest gdstk
	$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore klayout
	touch $@

logic: $(LOGIC)/sar_cosim.so

# vlnggen names the library after the first .v file, so the SystemVerilog is copied under that suffix
$(LOGIC)/sar_cosim.so: rtl/sar_cosim.sv rtl/sar_logic.sv
	rm -rf $(LOGIC) && mkdir -p $(LOGIC)
	cp rtl/sar_cosim.sv $(LOGIC)/sar_cosim.v
	cp rtl/sar_logic.sv $(LOGIC)/sar_logic.v
	cd $(LOGIC) && ngspice -b vlnggen -- --top-module sar_cosim sar_cosim.v sar_logic.v > vlnggen.log 2>&1
	test -f $@

# sar_logic through the stock flow, with its slack at slow and fast
flow:
	sh flow/flow.sh build/flow

# the routed logic's power at typical, activity from 40 conversions of its netlist
logic-power:
	sh flow/logic_power.sh build/logic_power

array: spice/dac_unit_array.spice

spice/dac_unit_array.spice: scripts/gen_dac_array.py
	$(PYTHON) scripts/gen_dac_array.py

GDS := build/gds/dac_unit_array.gds

layout: $(GDS) $(PACKAGES)
	$(PYTHON) layout/rules.py $(GDS)

$(GDS): layout/dac_unit_array.py $(PACKAGES)
	$(PYTHON) layout/dac_unit_array.py

# the committed map, which signoff compares with the built one
layout-map:
	$(PYTHON) layout/dac_unit_array.py --map layout/dac_unit_array.map

layout-figure: $(GDS)
	$(PYTHON) layout/plot_array.py $(GDS) doc/figures/dac_unit_array.png

benches: benches/ripple.sp benches/bounce.sp benches/power.sp

benches/ripple.sp benches/bounce.sp benches/power.sp: scripts/gen_benches.py lentriadc/harness.py
	$(PYTHON) scripts/gen_benches.py

# the array's extraction stands in every whole-converter deck, so levels needs its GDS
levels: logic $(GDS)
	sh scripts/levels.sh $(CORNER)

CROSSING_CORNERS := ff_low_hot ss_low_hot ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := sampler sampler_stress track_select comparator comparator_noise clockgen clockgen_meta settle

# once, outside CI: each block's bench at the crossings of the specification's ranges
crossings:
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		for corner in $(CROSSING_CORNERS); do \
			echo "crossings: $$bench at $$corner"; \
			signoff sim crossings/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
			grep '^row' build/crossings/$$bench.$$corner.log; \
		done; \
	done; true
	$(PYTHON) scripts/crossings_table.py build/crossings > build/crossings/table.rst
	cat build/crossings/table.rst

# levels at slow with the kit's mismatch, outside CI. signoff sim draws no fewer than two
# samples and also runs the plain corner for the levels rows, so three runs follow one another
# (plain, seeds 1 and 2)
mismatch: logic
	signoff sim $(CONFIG) levels --corner slow --samples 2 -j 1 --out build/signoff/mismatch

# once, outside CI: five conversions on transistors at tt with a 20 ns reset near the fifth
# comparison of the third, the code and comparisons of each in build/reset_run.log (about 10 minutes)
reset-run: logic $(GDS)
	rm -rf build/reset_run
	signoff sim benches/reset_run.toml reset_run --corner tt -j 1 --out build/reset_run > build/reset_run.signoff.log 2>&1 \
		|| { cat build/reset_run.signoff.log; exit 1; }
	cat build/reset_run/spec/reset_run/tt/conversions.txt build/reset_run.signoff.log > build/reset_run.log
	cat build/reset_run.log

figure:
	$(PYTHON) scripts/plot_conversion.py build/signoff/lentriadc.sim.levels/spec/levels/tt/waves.txt 4 doc/figures/conversion_tt.png

# the datasheet's plots, each from a run made here: the model at slow (plain corner and two
# mismatch samples, the plots take sample 1) and the settle bench at slow on the extracted array
FIGURES := build/figures

figures: logic $(GDS)
	rm -rf $(FIGURES) && mkdir -p $(FIGURES)
	signoff sim $(CONFIG) model --corner slow --samples 2 -j 2 --out $(FIGURES)/model > $(FIGURES)/model.log
	signoff sim $(CONFIG) settle --corner slow --out $(FIGURES)/settle > $(FIGURES)/settle.log
	$(PYTHON) scripts/datasheet_figures.py spectrum $(FIGURES)/model/spec/model/slow_sample_1/sine.codes doc/figures/spectrum_slow.png
	$(PYTHON) scripts/datasheet_figures.py linearity $(FIGURES)/model/spec/model/slow_sample_1/ramp.codes doc/figures/linearity_slow.png
	$(PYTHON) scripts/datasheet_figures.py settling $(FIGURES)/settle/spec/settle/slow/settle.txt doc/figures/settling_slow.png

# the noise budget: one typical mismatch sample of the model with each error source off in turn
budget: logic $(GDS)
	rm -rf build/signoff/budget
	signoff sim $(CONFIG) model --corner tt --samples 2 -j 2 --out build/signoff/budget > build/budget.log
	$(PYTHON) scripts/noise_budget.py build/signoff/budget/spec/model/tt_sample_1

rtl-test:
	mkdir -p build/rtl
	SIGNOFF_DIR=build/rtl sh scripts/logic_bench.sh | tee build/rtl/logic_bench.log
	grep -q '^failures = 0$$' build/rtl/logic_bench.log
	grep -q '^reset_unknowns = 0$$' build/rtl/logic_bench.log

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

sizing:
	$(PYTHON) sizing/gmid.py

signoff: logic layout
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

test: logic pytest rtl-test signoff

clean:
	rm -rf build
