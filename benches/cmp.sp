* ts_cmp trip point, resolution and idle current
* ==============================================================================
* cmp.sp  -  comparator offset, decision time and idle current
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and unit bias
* ------------------------------------------------------------------------------

vdd      vdd     0       {vdd}
vbias    vddb    0       {vdd}
xunit    vbp     vbp     vddb    vddb    sky130_fd_pr__pfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias    vbp     0       25n

* ------------------------------------------------------------------------------
* Inputs through source resistance
* ------------------------------------------------------------------------------

ven      enable  0       {vdd}
renable  enable  cal_en  10k
vvref    refsrc  0       0.308
rref     refsrc  vref    100k
vsweep   level   0       0.308
vstep    stepped level   dc 0 pulse(-10m 0.15m 20u 1u 1u 1 2)
rout     stepped out     100k

* ------------------------------------------------------------------------------
* Comparator and logic input load
* ------------------------------------------------------------------------------

xcmp     vdd 0 vbp cal_en out vref cmp ts_cmp
cload    cmp     0       5f

.control
set num_threads=1
save v(xcmp.vsw) v(xcmp.tail) v(out) v(cmp) v(vdd) vsweep#branch vdd#branch

* Plot vectors do not carry across analyses, so key values become variables
op
let half = v(vdd)/2
set half = "$&half"

* Tail headroom at the top of the input range
alter vvref dc = 0.35
alter vsweep dc = 0.35
op
let tail_mv = 1000*(v(xcmp.vsw) - v(xcmp.tail))
print tail_mv
alter vvref dc = 0.308

* Trip point, coarse then fine
dc vsweep 0.290 0.326 50u
meas dc coarse find v(out) when v(cmp)=$half cross=1
let low = coarse - 100u
let high = coarse + 100u
set low = "$&low"
set high = "$&high"
dc vsweep $low $high 1u
meas dc trip find v(out) when v(cmp)=$half cross=1
let offset_mv = 1000*(trip - 0.308)
print offset_mv
set trip = "$&trip"

* Input capacitance at the trip point
alter vsweep dc = $trip
alter vsweep acmag = 1
ac dec 10 1k 100k
let cin = 1e15*abs(imag(i(vsweep)))/(2*pi*frequency*abs(v(out)))
meas ac cin_1k_ff find cin at=1k
meas ac cin_100k_ff find cin at=100k
alter vsweep acmag = 0

* Decision on a 0.15 mV overdrive after 10 mV the other way
tran 0.2u 300u
meas tran rise when v(cmp)=$half rise=1
meas tran idd_on avg i(vdd) from=250u to=300u
let delay_rise_us = 1e6*(rise - 20.5u)
let idd_on_na = -1e9*idd_on
print delay_rise_us idd_on_na
set delay_rise_us = "$&delay_rise_us"

alter @vstep[pulse] = [ 10m -0.15m 20u 1u 1u 1 2 ]
tran 0.2u 300u
meas tran fall when v(cmp)=$half fall=1
let delay_fall_us = 1e6*(fall - 20.5u)
let delay_us = $delay_rise_us
if delay_fall_us > delay_us
  let delay_us = delay_fall_us
end
print delay_fall_us delay_us

* Idle current and level with cal_en low. out steps to 10 mV above vref,
* where an enabled comparator would drive cmp high.
alter ven dc = 0
alter @vstep[pulse] = [ -10m 10m 20u 1u 1u 1 2 ]
tran 1u 200u
meas tran idd_off avg i(vdd) from=100u to=200u
meas tran cmp_off_v max v(cmp) from=100u to=200u
let idd_off_na = -1e9*idd_off
print idd_off_na cmp_off_v
.endc

.end
