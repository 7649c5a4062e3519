# TS1 Temperature Sensor

TS1 is a microwatt on-chip temperature sensor IP for SKY130, made for the front-end ASIC of a handheld ultrasonic probe. Its analog output is 1.000 mV per kelvin, so the output in millivolts is the die temperature in kelvin, and it drives the 1 pF sampling load of the host ADC. After a one-point trim at 35 °C it reads within ±2.0 °C from 0 to 70 °C at 1.6 to 2.0 V.

The sensing element is a stack of three sub-threshold nfet_01v8 pairs, each with its body tied to its own source, whose ΔVGS add up to a voltage proportional to absolute temperature. A self-biased sub-threshold current reference feeds it, a 6-bit current-steering DAC trims the current-density ratio of the lowest pair, and a unity-gain PMOS-input OTA buffers the stack voltage onto the output. During calibration a comparator compares the output with a reference voltage from the tester, and a successive-approximation search in logic sets the trim code.

```
 vdd ─┬──────────────┬────────────────────────────┐
      │              │ vbp                        │
  ┌───┴────┐    ┌────┴─────┐  g1, n1   ┌────────┐ │ trim[5:0]
  │ts_bias │vbp │ ts_core  │◄──────────┤ ts_dac │◄┼──────────────┐
  │        ├───►│ 3 pairs  │           └────────┘ │              │
  └───▲────┘    └────┬─────┘ ptat                 │         ┌────┴───┐
      │         ┌────┴─────┐     out   ┌────────┐ │  cmp    │ ts_cal │◄─ clk, rst_n
      │         │ ts_buf   ├────┬─────►│ ts_cmp ├─┼────────►│  SAR   │◄─ start, load
      │         └────▲─────┘    │ vref►│        │◄┼─cal_en──┤        │◄─ trim_in[5:0]
      │              │       1 pF ADC  └────────┘ │         │        │◄─ en_in
      └──────────────┴────────────────────────────┼── en ───┤        │
                                                            └───┬────┘
                                                                └──► done, valid
```

## 1 Blocks

The analog blocks are xschem leaf schematics, and hand-written SPICE joins them. The table lists the blocks and their ports.

| Block | Source | Ports | Function |
|---|---|---|---|
| ts_bias | xschem/ts_bias.sch | vdd vss vbp en | improved Wilson sub-threshold reference with res_high_po and start-up, 25 nA unit current; while en is low vbp is pulled to vdd, which turns off every PMOS source of the IP |
| ts_core | xschem/ts_core.sch | vdd vss vbp g1 n1 n2 ptat wb en | three stacked pairs and their PMOS feeds, the diode (MW) that holds the pockets' deep n-wells at wb, and the switch (MWS) that holds wb at vdd while en is low |
| ts_dac | xschem/ts_dac.sch | vdd vss vbp trim[5:0] cal_en g1 n1 | binary-weighted PMOS current division, each branch steered to g1 or n1, twelve units fixed to n1, and the half-LSB unit steered by cal_en |
| ts_buf | xschem/ts_buf.sch | vdd vss vbp ptat out en | PMOS-input five-transistor OTA in unity gain, fed back through a metal tie at which the loop bench breaks the loop; out pulled to vss while en is low |
| ts_cmp | xschem/ts_cmp.sch | vdd vss vbp cal_en out vref cmp | PMOS pair, common-source second stage with its load biased from the first stage rather than vbp, output inverter, off and cmp low while cal_en is low |
| ts_sense | spice/ts_sense.spice, layout/ts_sense.tcl | vdd vss vbp g1 n1 n2 ptat wb en | ts_bias and ts_core, drawn and extracted |
| ts_pockets | spice/ts_pockets.spice | wb n1 n2 ptat | p-well to deep n-well junctions of the drawn core, outside the drawn cell |
| ts_top | spice/ts_top.spice | vdd vss en trim[5:0] cal_en out vref cmp | every analog block |
| ts_cal | rtl/ts_cal.sv | clk rst_n start load en_in trim_in[5:0] cmp trim[5:0] cal_en en valid done | trim search, restore of a stored code, and the duty-cycled mode's en and valid |

ts_sense is drawn by one Magic script with the kit's device generators (`make layout` writes build/gds/ts_sense.gds). The core lies in two rows, and the lower row is the upper one turned 180° about the cell's centre, so that every pair's centroid lies on the centre. A1 is one strip across the centre between the rows. Because the A and B device of each pair sit in different wells, each isolated p-well is split into two equal pockets, one a row, with every device halved between them. Every array of the core and the reference is continuous diffusion that ends in dummies sharing it, so that the A and B devices of each pair see the same diffusion stress on average: the script writes each finger's distances to the diffusion's ends (SA, SB) to a report, and `make check-layout` fails when a pair's means differ by more than 0.05 µm⁻¹, when a centroid is off the centre, or when the DRC count is not zero. `make layout` adds SA and SB to every transistor of Magic's extraction, and that netlist is the ts_sense that every bench simulates. The deep n-wells sit at wb, which a diode-connected PMOS holds a few hundred mV under vdd with only their leakage, so that the supply's ripple does not reach the stack through the pocket junctions. The reference lies in the band between the rows, on both sides of A1: R1, a res_high_po serpentine under both MIM capacitors, on one side, and its transistors on the other, with its PMOS units interdigitated with the core feeds and M1 among the four M2 units. vdd and vss run as metal4 straps along both long edges. Every bench simulates the extracted ts_sense (capacitance, with SA and SB), and ts_pockets adds the pocket junctions that the extraction leaves out. n2 and wb are ports only for them.

![Layout of ts_sense](doc/ts_sense_layout.png)

The reading is T = V(out)/(1.000 mV/K) − 273.15 °C. cmp is high when out is above vref. ts_cal resets to the design-centre code 40, searches in three clocks a bit behind a two-flop synchroniser, and loads trim_in[5:0] on load. The host must load its stored code after every power-up, because no search can run in the field without vref. en follows en_in and is also high during a search. While en is low every analog block is off and out sits at vss. valid rises WAKE = 2 clocks after en rises and falls with en, so a host that samples out when valid rises reads a settled output. A start while en is low raises en and waits WAKE clocks before the first bit, and load acts whatever en is.

## 2 Results

The figures below come from the final run, `make test` as `.ci/run` ran it in a fresh clone on 2026-12-25 (signoff 1.6c, SIGNOFF PASS on both configurations; the whole of `.ci/run` took 17.5 minutes on 8 cores). ts_sense is simulated from its extracted layout, capacitance only, with SA and SB from the layout script on every transistor (extracted with stress), and with the pocket junctions of ts_pockets beside it. ts_dac, ts_buf and ts_cmp are simulated from their schematics with junction areas and estimated wire loads, because they are not drawn, so signoff reports every row that holds any of them as "on the schematic". The calibrate bench trims the whole circuit with ts_cal co-simulated in Icarus at 35 °C and reads it at 0, 35 and 70 °C. Mismatch figures are the worst of the 30 fixed-seed samples at tt. A dash marks a figure that the run does not make at that corner. doc/datasheet.md gives the full results, the model's long sweeps and the plots.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Error after calibration by ts_cal (°C) | ≤ 2.0 | 0.525 | 0.163 | 0.351 |
| Search code error (LSB) | ≤ 1 | 1 | 0 | 0 |
| Error after one-point trim (°C) | ≤ 2.0 | 0.374 | 0.163 | 0.351 |
| Error after trim, 30 samples, code picked by the comparator (°C) | ≤ 3.0 (stretch 1.5, missed) | 1.600 (sample 18) | – | – |
| Error before trim at code 40 (°C) | printed | 1.712 | 1.246 | 2.410 |
| Best code at 35 °C | 1 to 62 | 37 | 38 | 36 |
| LSB at the best code (°C) | printed | 0.612 | 0.623 | 0.600 |
| Shift of ptat from diffusion stress at the best code, 35 °C (mV) | ≤ 2.0 at tt | 0.753 | – | – |
| Supply shift over 1.6 to 2.0 V (°C) | ≤ 1.0 | 0.114 | 0.117 | 0.111 |
| Supply current (µA) | ≤ 1.0 at tt | 0.342 | 0.287 | 0.469 |
| Output settling after a 10 µs ramp (ms) | ≤ 2.0 | 0.149 | 0.206 | 0.099 |
| Reference start-up after a 10 µs ramp (ms) | ≤ 1.0 | 0.085 | 0.124 | 0.055 |
| Out 2 ms after 10 ms at 1.0 V, against its operating point (°C) | ≤ 1.0 | 0.024 | 0.009 | 0.017 |
| Buffer phase margin, double-injection probe (°) | ≥ 55 | 64.8 | 65.1 | 64.2 |
| Buffer closed-loop peaking at the comparator's trip, 35 °C | ≤ 1.10 | 1.009 | 1.009 | 1.009 |
| Core V(ptat)/T flatness (%) | ≤ 0.1 at tt | 0.078 | – | – |
| Model against transistors at the best code (°C) | ≤ 0.3 at tt | 0.012 | – | – |
| Model against transistors at codes 0, 40 and 63 (°C) | ≤ 0.3 at tt | 0.041 | – | – |
| Restored output after a 10 µs ramp, codes 8 and 56 (°C) | ≤ 1.0 | 0.002 | 0.001 | 0.006 |
| Wake after 2 ms and 0.2 ms asleep (ms) | ≤ 1.0 | 0.079 | 0.096 | 0.066 |
| Sleep current (nA) | ≤ 1 at tt | 0.013 | 0.005 | 0.103 |
| Duty-cycled reading against the continuous one (°C) | ≤ 0.1 | 0.001 | 0.001 | 0.007 |
| Mean current at 10 samples a second (nA) | printed | 1.98 | 1.30 | 2.48 |
| Gain from vdd to out at 100 kHz (dB) | ≤ −20 | −22.6 | −21.8 | −23.0 |
| Shift of out's mean under 50 mV of ripple at 100 kHz and 1 MHz (°C) | ≤ 0.5 | 0.283 | 0.310 | 0.280 |
| Output noise, 0.1 Hz to 1 MHz, estimate from .noise with a 100 GΩ shunt at every node, an understatement (µV rms) | printed | 138 | 129 | 154 |
| .noise over the hand estimate from 2qI | printed | 0.71 | 0.70 | 0.75 |
| Acquisition after a 1 pF sampling kick (µs) | printed | 28.6 | 31.2 | 25.0 |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | – | – |
| ts_cal routed: violations, setup and hold slack (ns) | 0, ≥ 0, ≥ 0 | 0, 998.520, 0.124 | – | – |

The block benches are held to the error budget's design rules in the same run, at every corner.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Smallest drain-source margin of the reference and feeds over 4 UT (mV) | ≥ 0 | 66.0 | 30.3 | 61.6 |
| Comparator delay at 0.15 mV of overdrive (µs) | ≤ 150 | 65.8 | 60.0 | 75.7 |
| Comparator current with cal_en low (nA) | ≤ 0.8 | 0.011 | 0.009 | 0.020 |
| cmp with cal_en low and out above vref (V) | ≤ 0.1 | < 0.001 | < 0.001 | < 0.001 |
| DAC's smallest step (LSB) | ≥ 0.5 | 0.977 | 0.967 | 0.986 |
| DAC's half-LSB unit (LSB) | 0.4 to 0.6 | 0.511 | 0.530 | 0.482 |
| Leakage into g1 at code 63 (% of the LSB current) | ≤ 1 | 0.023 | 0.003 | 0.186 |
| Shift of out from the pocket junctions' leakage at 70 °C (°C) | ≤ 0.2 | 0.008 | 0.009 | 0.007 |

At tt the best code's output lies almost midway between codes 37 and 38, and the search, which rounds by the half-LSB unit, ended on 38. That is within the search row's one LSB, and it is why the calibrated error at tt (0.525 °C) is larger than the error at the best code (0.374 °C). The stretch row for mismatch (1.5 °C) is missed by one sample of 30 (1.600 °C, sample 18), whose comparator offset of 0.96 mV picks code 42 against its best code 40. The offset-cancelled calibration of the next release is aimed at that tail.

The model rows compare the Verilog-A model of the core and DAC, driving the transistor-level ts_buf, with the whole circuit on transistors at out. The ts_cal row is the stock OpenROAD flow on sky130hd, timed at its slow and fast Liberty with a 5 % derate, worst of both. Every planted fault (fault_startup_open, fault_sleep_short, fault_stress, fault_model_circuit, fault_logic, fault_start_tied_low and fault_load_tied_low in signoff/tsense.toml, fault_layout in signoff/ts_sense.toml) was caught in the same run. fault_stress puts A3 back on its own diffusion islands, and stress_shift read 11.35 mV with it.

The drawn ts_sense alone is judged by `signoff run signoff/ts_sense.toml` (same run, SIGNOFF PASS): KLayout's and Magic's DRC are clean, LVS matches, the bounding box is 190.74 × 40.60 µm, 7,744 µm² against the 8,000 µm² row, and the reference starts within 0.090, 0.128 and 0.060 ms of a 10 µs ramp at tt, ss_cold and ff_hot on the extracted cell with stress. `make check-layout` (same run) finds the stress means of A and B apart by −0.0006, +0.0118 and +0.0118 µm⁻¹ in pairs 1 to 3 (limit 0.05 µm⁻¹), every pair's centroid on the cell's centre and a DRC count of zero.

The error budget (`make budget`, on the runs that `make budget-runs` made with the extracted ts_sense of the first release, before the power-down switches were added) holds each of the specification's seven terms beside the simulation that checks it. Its corner column adds up to 1.10 °C against 2.0 °C, and its mismatch row to 2.40 °C against 3.0 °C. The crossed corners and a second mismatch seed are recorded in doc/design_notes.md.

## 3 Use

The project needs these tools on the machine: `signoff` (the sign-off command, which judges the project and is not part of it), ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog (of the version that ngspice's d_cosim runs), Yosys, OpenVAF, OpenROAD with its flow scripts under FLOW_HOME (default /opt/orfs/flow) and Python 3 with pytest, with the SKY130 kit under PDK_ROOT (default /opt/pdk). `make plots` also needs matplotlib.

```
make              # netlists, layout, logic benches, and the whole circuit calibrated at typical
make test         # pytest, make check-layout, then signoff run on each configuration, then signoff/pending
make layout       # build/gds/ts_sense.gds, its stress report, the pocket areas that ts_pockets uses, and the extraction with SA and SB
make check-layout # the stress means and centroids of the pairs and the DRC count, from the layout's report
make budget-runs  # the runs that the error budget reads (about 22 minutes on two cores)
make budget       # the error budget beside its simulations
make crossings    # each block's shortest bench at the crossed corners, outside CI
make model        # build/model/ts_sense_model.osdi from model/ts_sense_model.va
make model-mismatch   # 1,000 mismatch samples on the model at tt, outside CI
make model-linearity  # every code on the model at every corner, outside CI
make flow         # ts_cal through the stock OpenROAD flow into build/flow
make plots        # the datasheet's plots from the last make signoff and make model-mismatch
```

`make` prints the search results and the readings at 0, 35 and 70 °C. `make test` runs signoff on each configuration and then prints signoff/pending. Each signoff run ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. Before the first bench, `make signoff` names the iverilog that it compiles ts_cal with for the co-simulated benches: the first on PATH whose version matches the Icarus runtime beside ngspice, and it stops with one line when none does. `.ci/run` installs what it uses and runs `make test`.

## 4 Files

The table lists the folders.

| Folder | Contents |
|---|---|
| xschem | leaf schematics, and the scripts that type out the DAC and buffer schematics |
| spice | ts_sense, ts_pockets and ts_top |
| layout | the layout script of ts_sense |
| model | Verilog-A model of the core and trim DAC |
| flow | OpenROAD flow script, configuration and constraints of ts_cal |
| rtl | ts_cal |
| benches | ngspice decks, the calibrate, restore and model command benches, Icarus benches of ts_cal |
| tsense | measurement and fitting code that the benches call, the model's long sweeps, and the error budget |
| signoff | sign-off configuration, the project's copy of the locked limits, the pending list |
| tests | pytest tests and their cases |
| doc | datasheet, design review table, design notes, and the datasheet's plots with their script |
