* ==============================================================================
* startup.sp  -  reference start-up and output settling after a ramp
* ==============================================================================

.include ../spice/ts_top.spice
.include drivers.spice

.param vref=0.30815
.param ramp=10u

* dc value for the working-state operating point, pwl for the ramp. The
* logic supply ramps with vdd, as the trim logic's does on a chip.
vdd   vdd   0 dc {vdd} pwl(0 0 {ramp} {vdd})
vdig  vdig  0 dc {vdd} pwl(0 0 {ramp} {vdd})

vcode code  0 40
vcal  cal_in 0 0
vawake awake 0 1
xcode code cal_in awake vdig trim5 trim4 trim3 trim2 trim1 trim0 cal_en en code_drivers

vsref vref_src 0 {vref}
rref  vref_src vref 10k
cload out 0 1p

xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 cal_en out vref cmp ts_top

* reference current, seen by a unit copy outside the IP
xmon mon xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmon mon 0 0

.nodeset v(xdut.vbp)={vdd - 0.95}
.tran 2u {3m + ramp} uic

.control
set num_threads=1
save v(out) vmon#branch
set wr_singlescale
set wr_vecnames

* working state
op
echo "target $&v(out) $&i(vmon)"

* power-up from zero
run
wrdata startup_ramp.txt v(out) i(vmon)
.endc
.end
