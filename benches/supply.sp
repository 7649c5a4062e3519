* ==============================================================================
* supply.sp  -  output shift over 1.6 to 2.0 V at every code
* ==============================================================================

.include ../spice/ts_top.spice
.include drivers.spice

.param vref=0.30815

* logic shares the supply here, as on the chip
vdd   vdd   0 {vdd}

vcode code  0 40
ven   en_in 0 0
xcode code en_in vdd trim5 trim4 trim3 trim2 trim1 trim0 cal_en code_drivers

vsref vref_src 0 {vref}
rref  vref_src vref 10k
cload out 0 1p

xdut vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 cal_en out vref cmp ts_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* nominal supply first, for the best code
op
echo "nominal_vdd $&v(vdd)"
dc vdd 1.6 2.0 0.05 vcode 0 63 1
wrdata supply_readings.txt v(out)
.endc
.end
