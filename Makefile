PYTHON ?= python3
CONFIG := signoff/lentriadc.toml
LOGIC := build/logic
CORNER ?= tt

.PHONY: all logic levels mismatch figure test pytest rtl-test signoff sizing array benches clean

all: levels

logic: $(LOGIC)/sar_cosim.so

# vlnggen names the library after the first .v file, so the SystemVerilog is copied under that suffix
$(LOGIC)/sar_cosim.so: rtl/sar_cosim.sv rtl/sar_logic.sv
	rm -rf $(LOGIC) && mkdir -p $(LOGIC)
	cp rtl/sar_cosim.sv $(LOGIC)/sar_cosim.v
	cp rtl/sar_logic.sv $(LOGIC)/sar_logic.v
	cd $(LOGIC) && ngspice -b vlnggen -- --top-module sar_cosim sar_cosim.v sar_logic.v > vlnggen.log 2>&1
	test -f $@

array: spice/dac_unit_array.spice

spice/dac_unit_array.spice: scripts/gen_dac_array.py
	$(PYTHON) scripts/gen_dac_array.py

benches: benches/ripple.sp benches/power.sp

benches/ripple.sp benches/power.sp: scripts/gen_benches.py lentriadc/harness.py
	$(PYTHON) scripts/gen_benches.py

levels: logic
	signoff sim $(CONFIG) levels --corner $(CORNER)

# levels at slow with the kit's mismatch, outside CI. signoff sim draws no fewer than two
# samples and also runs the plain corner for the levels rows, so three runs follow one another
# (plain, seeds 1 and 2)
mismatch: logic
	signoff sim $(CONFIG) levels --corner slow --samples 2 -j 1 --out build/signoff/mismatch

# one conversion of the last typical levels run, for the design notes
figure:
	$(PYTHON) scripts/plot_conversion.py build/signoff/lentriadc.sim.levels/spec/levels/tt/waves.txt 4 doc/figures/conversion_tt.png

rtl-test:
	mkdir -p build/rtl
	SIGNOFF_DIR=build/rtl sh scripts/logic_bench.sh | tee build/rtl/logic_bench.log
	grep -q '^failures = 0$$' build/rtl/logic_bench.log
	grep -q '^reset_unknowns = 0$$' build/rtl/logic_bench.log

pytest:
	$(PYTHON) -m pytest -q tests

sizing:
	$(PYTHON) sizing/gmid.py

signoff: logic
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

test: logic pytest rtl-test signoff

clean:
	rm -rf build
