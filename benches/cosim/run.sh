#!/bin/sh
# ==============================================================================
# run.sh  -  compile ts_cal and run the co-simulation example
# ==============================================================================

set -eu

cd "$(dirname "$0")/../.."
mkdir -p build/cosim

iverilog -g2012 -o build/cosim/ts_cal.vvp rtl/ts_cal.sv
ngspice -b benches/cosim/ts_cal_cosim.sp >build/cosim/ts_cal_cosim.log 2>&1
grep -E "^(done_us|final_code|cal_en_end) " build/cosim/ts_cal_cosim.log
