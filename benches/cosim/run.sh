#!/bin/sh
# ==============================================================================
# run.sh  -  compile ts_cal and run the co-simulation example
# ==============================================================================

set -eu

cd "$(dirname "$0")/../.."
mkdir -p build/cosim

iverilog -g2012 -o build/cosim/ts_cal.vvp rtl/ts_cal.sv

# The kit's models need the HSPICE compatibility mode, and d_cosim finds the
# .vvp relative to the working folder.
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >build/cosim/.spiceinit
cd build/cosim
ngspice -b ../../benches/cosim/ts_cal_cosim.sp >ts_cal_cosim.log 2>&1
grep -E "^(done_us|final_code|cal_en_end) = " ts_cal_cosim.log
