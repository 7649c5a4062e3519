* ==============================================================================
* trim.sp  -  one-point trim over all 64 codes, read 0 to 70 C
* ==============================================================================

.include ../spice/ts_top.spice
.include drivers.spice

.param vref=0.30815

* supplies
vdd   vdd   0 {vdd}
vdig  vdig  0 {vdd}

* code and enable through the logic's buffers
vcode code  0 40
ven   en_in 0 0
xcode code en_in vdig trim5 trim4 trim3 trim2 trim1 trim0 cal_en code_drivers

* reference and load
vsref vref_src 0 {vref}
rref  vref_src vref 10k
cload out 0 1p

xdut vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 cal_en out vref cmp ts_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* readings, every code at every temperature
dc temp 0 70 5 vcode 0 63 1
wrdata trim_readings.txt v(out)

* comparator decisions at 35 C, search state
alter ven dc = 1
dc vcode 0 63 1
wrdata trim_decisions.txt v(out) v(cmp) v(vdd)

* comparator trip point at the reset code
alter vcode dc = 40
op
let low  = v(out) - 0.01
let high = v(out) + 0.01
dc vsref $&low $&high 0.0001
wrdata trim_trip.txt v(out) v(cmp) v(vdd)
.endc
.end
