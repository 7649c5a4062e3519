* TS1 output noise
* ==============================================================================
* noise.sp  -  output noise at code 40, idle and searching
* ==============================================================================

.include ../spice/ts_top.spice
.include drivers.spice

.param vref=0.30815

* KLU breaks .noise. Sparse is this ngspice's default, and is named here so
* that a change of default cannot reach this bench.
.option sparse

* Every device's terminal currents go into the operating point, where the
* hand estimate reads them under the flattened names of the netlist.
.option savecurrents

* The holistic noise model gives every device its own source and drain nodes
* in a noise analysis. With the default gmin of 1e-12 S the operating point
* of that analysis failed every gmin and source step at tt and ss_cold and
* fell back to a transient one, and with 1e-15 S alone it did so at ff_hot.
* A 1e11 ohm shunt from every node to ground lets all three converge. It is
* not part of the IP: wb is held from vdd by picoamperes, so the shunt moves
* the operating point of wb and out, and the .noise figures understate
* out's noise.
.option gmin=1e-15 rshunt=1e11

vdd   vdd   0 dc {vdd} ac 1
vdig  vdig  0 {vdd}

vcode  code   0 40
vcal   cal_in 0 0
vawake awake  0 1
xcode  code cal_in awake vdig trim5 trim4 trim3 trim2 trim1 trim0 cal_en en code_drivers

vsref vref_src 0 dc {vref} ac 1
rref  vref_src vref 10k
cload out 0 1p

xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 cal_en out vref cmp ts_top

* as in the wake bench, whose operating point at ss_cold needs it
.nodeset v(xdut.vbp)={vdd - 0.95}



.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* idle
op
print all > noise_idle_op.txt
noise v(out) vdd dec 20 0.1 1meg 1
print all > noise_idle_devices.txt
setplot previous
wrdata noise_idle.txt onoise_spectrum

* Comparator on, vref 0.2 mV above out. With vref at out itself, where the
* first stage balances, the operating point of the noise analysis failed
* every gmin and source step and fell back to a transient one.
alter vcal dc = 1
op
let trip = v(out) + 0.2m
set trip = "$&trip"
alter vsref dc = $trip
op
echo "trip $&v(out) $&v(vref) $&v(xdut.xcmp.x) $&v(xdut.xcmp.d1)"

* searching, out
noise v(out) vdd dec 20 0.1 1meg 1
setplot previous
wrdata noise_search.txt onoise_spectrum

* searching, the comparator's first stage referred to vref
noise v(xdut.xcmp.x) vsref dec 20 0.1 1meg 1
setplot previous
wrdata noise_compare.txt onoise_spectrum inoise_spectrum
.endc
.end
