* ts_cal search co-simulated with Icarus
* ==============================================================================
* ts_cal_cosim.sp  -  trim search through d_cosim, example
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1

* ------------------------------------------------------------------------------
* Supply and host signals, real edges through source resistance
* ------------------------------------------------------------------------------

vdd      vdd      0        1.8
vclk     clk_src  0        pulse(0 1.8 50u 1u 1u 49u 100u)
rclk     clk_src  clk      1k
vrst     rst_src  0        pwl(0 0 20u 0 21u 1.8)
rrst     rst_src  rst_n    1k
vstart   st_src   0        pwl(0 0 130u 0 131u 1.8 230u 1.8 231u 0)
rstart   st_src   start    1k
rload    load     0        1k
rtin5    tin5     0        1k
rtin4    tin4     0        1k
rtin3    tin3     0        1k
rtin2    tin2     0        1k
rtin1    tin1     0        1k
rtin0    tin0     0        1k

* ------------------------------------------------------------------------------
* Logic: bridges and Icarus
* ------------------------------------------------------------------------------

aadc [clk rst_n start load tin5 tin4 tin3 tin2 tin1 tin0 cmp]
+    [clk_d rst_d start_d load_d tin5_d tin4_d tin3_d tin2_d tin1_d tin0_d cmp_d] to_logic
acal [clk_d rst_d start_d load_d tin5_d tin4_d tin3_d tin2_d tin1_d tin0_d cmp_d]
+    [t5_d t4_d t3_d t2_d t1_d t0_d en_d done_d] ts_cal_logic
adac [t5_d t4_d t3_d t2_d t1_d t0_d en_d done_d]
+    [t5_a t4_a t3_a t2_a t1_a t0_a en_a done] to_analog

.model to_logic     adc_bridge (in_low=0.6 in_high=1.2 rise_delay=1n fall_delay=1n)
.model ts_cal_logic d_cosim    (simulation="ivlng" sim_args=["ts_cal.vvp"])
.model to_analog    dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n)

* ------------------------------------------------------------------------------
* Standard-cell buffers onto the analog pins
* ------------------------------------------------------------------------------

xbuf5    t5_a 0 0 vdd vdd trim5  sky130_fd_sc_hd__buf_2
xbuf4    t4_a 0 0 vdd vdd trim4  sky130_fd_sc_hd__buf_2
xbuf3    t3_a 0 0 vdd vdd trim3  sky130_fd_sc_hd__buf_2
xbuf2    t2_a 0 0 vdd vdd trim2  sky130_fd_sc_hd__buf_2
xbuf1    t1_a 0 0 vdd vdd trim1  sky130_fd_sc_hd__buf_2
xbuf0    t0_a 0 0 vdd vdd trim0  sky130_fd_sc_hd__buf_2
xbufen   en_a 0 0 vdd vdd cal_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analog stand-in: ln-law output and comparator, example only
* ------------------------------------------------------------------------------

* out(code) in volts, lowered by half an LSB while cal_en is high
bcode    code     0        v = u(v(trim5)-0.9)*32 + u(v(trim4)-0.9)*16 + u(v(trim3)-0.9)*8
+                            + u(v(trim2)-0.9)*4 + u(v(trim1)-0.9)*2 + u(v(trim0)-0.9)
+                            - 0.5*u(v(cal_en)-0.9)
bout     out_src  0        v = 0.2729 + 0.0336*ln(5/(3 - 2*v(code)/64))
rout     out_src  out      10k
cout     out      0        1p

* vref 0.8 LSB above out(44), so the search must end at 45
vref     vref     0        0.3111860
bcmp     cmp_src  0        v = 0.9*(1 + tanh(2e5*(v(out) - v(vref))))*u(v(cal_en)-0.9)
rcmp     cmp_src  cmp      10k
ccmp     cmp      0        5f

.control
set num_threads=1
tran 1u 2.5m
meas tran done_us when v(done)=0.9 rise=1
let code = (v(trim5) gt 0.9)*32 + (v(trim4) gt 0.9)*16 + (v(trim3) gt 0.9)*8 + (v(trim2) gt 0.9)*4 + (v(trim1) gt 0.9)*2 + (v(trim0) gt 0.9)
meas tran final_code find code at=2.4m
meas tran cal_en_end find v(cal_en) at=2.4m
let done_us = done_us*1e6
print done_us final_code cal_en_end
.endc

.end
