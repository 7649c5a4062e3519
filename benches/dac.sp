* ts_dac code sweep
* ==============================================================================
* dac.sp  -  ts_dac step size, linearity and constant sum
* ==============================================================================
* At code 0, n1 takes only the twelve dump units and the switches' leakage.
* Off-switch leakage is a few pA, so the default 1 pS gmin across every
* junction would swamp it.
.option gmin=1e-15

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Bias, unit diode fed by 25 nA
* ------------------------------------------------------------------------------
xref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref vbp 0 25n

* ------------------------------------------------------------------------------
* Core nodes held at typical values
* ------------------------------------------------------------------------------
vg1 g1 0 0.45
vn1 n1 0 0.1

* ------------------------------------------------------------------------------
* Code decoder, rail-to-rail bits through 1 kOhm
* ------------------------------------------------------------------------------
vcode code 0 0
vcalsel calsel 0 1
bt0 nt0 0 v = v(vdd) * (floor(v(code) + 0.25)      - 2  * floor((v(code) + 0.25) / 2))
bt1 nt1 0 v = v(vdd) * (floor((v(code) + 0.25) / 2)  - 2  * floor((v(code) + 0.25) / 4))
bt2 nt2 0 v = v(vdd) * (floor((v(code) + 0.25) / 4)  - 2  * floor((v(code) + 0.25) / 8))
bt3 nt3 0 v = v(vdd) * (floor((v(code) + 0.25) / 8)  - 2  * floor((v(code) + 0.25) / 16))
bt4 nt4 0 v = v(vdd) * (floor((v(code) + 0.25) / 16) - 2  * floor((v(code) + 0.25) / 32))
bt5 nt5 0 v = v(vdd) * (floor((v(code) + 0.25) / 32) - 2  * floor((v(code) + 0.25) / 64))
bcal ncal 0 v = v(vdd) * v(calsel)
rt0  nt0  t0  1k
rt1  nt1  t1  1k
rt2  nt2  t2  1k
rt3  nt3  t3  1k
rt4  nt4  t4  1k
rt5  nt5  t5  1k
rcal ncal cal 1k

xdac vdd 0 vbp t5 t4 t3 t2 t1 t0 cal g1 n1 ts_dac

.control
set num_threads=1
save vn1#branch vg1#branch

* cal_en high, half unit to g1
dc vcode 0 63 1
let x     = i(vn1)
let total = i(vn1) + i(vg1)
let step  = x[1,63] - x[0,62]
let lsb   = (x[63] - x[0]) / 63
let dnl   = vecmax(abs(step / lsb - 1))
let smin  = vecmin(step / lsb)
let span  = (vecmax(total) - vecmin(total)) / mean(total) * 100
let lsb_na = lsb * 1e9
let dump_na = x[0] * 1e9
let idac_na = mean(total) * 1e9

* cal_en low, half unit to n1
alter vcalsel dc = 0
dc vcode 0 63 1
let xlow  = i(vn1)
let half_lsb = (xlow[0] - dc1.x[0]) / dc1.lsb
let leak_g1_pa = i(vg1)[63] * 1e12
let leak_g1_pct = 100 * abs(i(vg1)[63]) / dc1.lsb
let total2 = i(vn1) + i(vg1)
let span2  = (vecmax(total2) - vecmin(total2)) / mean(total2) * 100
if span2 > dc1.span
  let sum_change_pct = span2
else
  let sum_change_pct = dc1.span
end

echo "lsb_na = $&dc1.lsb_na"
echo "dnl_lsb = $&dc1.dnl"
echo "min_step_lsb = $&dc1.smin"
echo "sum_change_pct = $&sum_change_pct"
echo "half_lsb = $&half_lsb"
echo "idac_na = $&dc1.idac_na"
echo "dump_na = $&dc1.dump_na"
echo "leak_g1_pa = $&leak_g1_pa"
echo "leak_g1_pct = $&leak_g1_pct"
.endc
.end
