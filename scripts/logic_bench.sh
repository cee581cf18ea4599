#!/bin/sh
set -eu
folder=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$folder"
iverilog -g2012 -Wall -o "$folder/tb_sar_logic.vvp" benches/tb_sar_logic.sv benches/ideal_loop.sv model/dac_model.sv model/comparator_model.sv \
    rtl/sar_logic.sv
vvp -n "$folder/tb_sar_logic.vvp"
