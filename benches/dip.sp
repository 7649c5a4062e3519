* TS1 long supply dip
* ==============================================================================
* dip.sp  -  output recovery after the supply is held at 1.0 V for 10 ms
* ==============================================================================

.include ../spice/ts_top.spice
.include drivers.spice

.param vref=0.30815

* The residual 2 ms after the return is tens of uV, well under the default
* relative tolerance on out
.option reltol=1e-4

* The dc value gives the working-state operating point. The pwl takes the
* supply down to 1.0 V in 10 us, holds it 10 ms and brings it back in 10 us,
* and the logic supply follows it.
vdd   vdd   0 dc {vdd} pwl(0 {vdd}  0.1m {vdd}  0.11m 1.0  10.11m 1.0  10.12m {vdd})
vdig  vdig  0 dc {vdd} pwl(0 {vdd}  0.1m {vdd}  0.11m 1.0  10.11m 1.0  10.12m {vdd})

vcode  code   0 40
vcal   cal_in 0 0
vawake awake  0 1
xcode  code cal_in awake vdig trim5 trim4 trim3 trim2 trim1 trim0 cal_en en code_drivers

vsref vref_src 0 {vref}
rref  vref_src vref 10k
cload out 0 1p

xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 cal_en out vref cmp ts_top

* reference current, seen by a unit copy outside the IP
xmon mon xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmon mon 0 0

* The step is capped at 50 us so that the quiet hold costs few points; the
* edges are breakpoints, and the truncation error sets the step through the
* recovery.
.nodeset v(xdut.vbp)={vdd - 0.95}
.tran 2u 12.32m 0 50u

.control
set num_threads=1
save v(out) v(vdd) vmon#branch
set wr_singlescale
set wr_vecnames

* working state
op
echo "target $&v(out) $&i(vmon)"

* from the working state through the dip
run
wrdata dip.txt v(out) v(vdd) i(vmon)
.endc
.end
