# TS1 Temperature Sensor

TS1 is a microwatt on-chip temperature sensor IP for SKY130, made for the front-end ASIC of a handheld ultrasonic probe. Its analog output is 1.000 mV per kelvin, so the output in millivolts is the die temperature in kelvin, and it drives the 1 pF sampling load of the host ADC. After a one-point trim at 35 °C it reads within ±2.0 °C from 0 to 70 °C at 1.6 to 2.0 V.

The sensing element is a stack of three sub-threshold nfet_01v8 pairs, each with its body tied to its own source, whose ΔVGS add up to a voltage proportional to absolute temperature. A self-biased sub-threshold current reference feeds it, a 6-bit current-steering DAC trims the current-density ratio of the lowest pair, and a unity-gain PMOS-input OTA buffers the stack voltage onto the output. During calibration a comparator compares the output with a reference voltage from the tester, and a successive-approximation search in logic sets the trim code.

```
 vdd ─┬──────────────┬────────────────────────────┐
      │              │ vbp                        │
  ┌───┴────┐    ┌────┴─────┐  g1, n1   ┌────────┐ │ trim[5:0]
  │ts_bias │vbp │ ts_core  │◄──────────┤ ts_dac │◄┼──────────────┐
  │        ├───►│ 3 pairs  │           └────────┘ │              │
  └────────┘    └────┬─────┘ ptat                 │         ┌────┴───┐
                ┌────┴─────┐     out   ┌────────┐ │  cmp    │ ts_cal │◄─ clk, rst_n
                │ ts_buf   ├────┬─────►│ ts_cmp ├─┼────────►│  SAR   │◄─ start, load
                └──────────┘    │ vref►│        │◄┼─cal_en──┤        │◄─ trim_in[5:0]
                             1 pF ADC  └────────┘ │         └───┬────┘
                                                                └──► done
```

## 1 Blocks

The analog blocks are xschem leaf schematics, and hand-written SPICE joins them. The table lists the blocks and their ports.

| Block | Source | Ports | Function |
|---|---|---|---|
| ts_bias | xschem/ts_bias.sch | vdd vss vbp | improved Wilson sub-threshold reference with res_high_po and start-up, 25 nA unit current |
| ts_core | xschem/ts_core.sch | vdd vss vbp g1 n1 ptat | three stacked pairs and their PMOS feeds |
| ts_dac | xschem/ts_dac.sch | vdd vss vbp trim[5:0] cal_en g1 n1 | binary-weighted PMOS current division, each branch steered to g1 or n1, and the half-LSB unit steered by cal_en |
| ts_buf | xschem/ts_buf.sch | vdd vss vbp ptat out | PMOS-input five-transistor OTA in unity gain |
| ts_cmp | xschem/ts_cmp.sch | vdd vss vbp cal_en out vref cmp | PMOS pair, common-source second stage, output inverter, off and cmp low while cal_en is low |
| ts_sense | spice/ts_sense.spice | vdd vss vbp g1 n1 ptat | ts_bias and ts_core, the unit to be drawn |
| ts_top | spice/ts_top.spice | vdd vss trim[5:0] cal_en out vref cmp | every analog block |
| ts_cal | rtl/ts_cal.sv | clk rst_n start load trim_in[5:0] cmp trim[5:0] cal_en done | trim search, and restore of a stored code |

ts_sense is the unit to be drawn. Because the A and B device of each pair sit in different wells, its layout must split each isolated p-well into two equal deep n-well pockets mirrored about A1 (ptat, n2, n1, A1, n1, n2, ptat), with every device halved between them, so that each pair shares a common centroid.

The reading is T = V(out)/(1.000 mV/K) − 273.15 °C. cmp is high when out is above vref. ts_cal resets to the design-centre code 40, searches in three clocks a bit behind a two-flop synchroniser, and loads trim_in[5:0] on load. The host must load its stored code after every power-up, because no search can run in the field without vref.

## 2 Results

The figures below come from the schematic netlists, with junction areas and estimated wire loads, in one full sign-off run, `signoff run signoff/tsense.toml` (signoff 1.6c, 2026-12-25, verdict SIGNOFF OPEN). The calibrate bench trims the whole circuit with ts_cal co-simulated in Icarus at 35 °C and reads it at 0, 35 and 70 °C. Mismatch figures are the worst of the 30 fixed-seed samples at tt. A dash marks a figure that the run does not make at that corner.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Error after calibration by ts_cal (°C) | ≤ 2.0 | 0.298 | 0.123 | 0.279 |
| Search code error (LSB) | ≤ 1 | 0 | 0 | 0 |
| Error after one-point trim (°C) | ≤ 2.0 | 0.299 | 0.131 | 0.282 |
| Error after trim, 30 samples, code picked by the comparator (°C) | ≤ 3.0 (stretch 1.5) | 1.348 (sample 11) | – | – |
| Error before trim at code 40 (°C) | printed | 0.299 | 0.131 | 0.282 |
| Error before trim at code 40, worst of 30 samples (°C) | printed | 6.41 | – | – |
| Best code at 35 °C | 1 to 62 | 40 | 40 | 40 |
| Largest LSB among reachable codes (°C) | printed | 1.150 | 1.153 | 1.148 |
| Supply shift over 1.6 to 2.0 V, largest of best code, code 0 and code 63 (°C) | ≤ 1.0 | 0.118 | 0.122 | 0.116 |
| Supply current (µA) | ≤ 1.0 at tt | 0.323 | 0.269 | 0.442 |
| Output settling after a 10 µs ramp (ms) | ≤ 2.0 | 0.089 | 0.119 | 0.063 |
| Reference start-up after a 10 µs ramp (ms) | ≤ 1.0 | 0.077 | 0.107 | 0.049 |
| Reference start-up after a 10 ms ramp (ms) | ≤ 1.0 | 0 | 0 | 0 |
| Buffer phase margin, idle and searching, smaller (°) | ≥ 55 | 82.9 | 80.1 | 80.0 |
| Core V(ptat)/T flatness, 0 and 70 °C against 35 °C (%) | ≤ 0.1 at tt | 0.046 | – | – |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | – | – |

The worst sample before trim and the largest LSB are read from the trim bench's printed figures in the same run; the others are the rows of its report. A start-up time of 0 means that the reference current tracks the slow ramp and is within 5 % of its working value when the ramp ends.

The behavioural model, the place-and-route flow of ts_cal, the layout of ts_sense and the planted faults are not built yet. They stand in signoff/pending, with every figure not yet met.

## 3 Use

The project needs these tools on the machine: `signoff` (the sign-off command, which judges the project and is not part of it), ngspice, xschem, Icarus Verilog, Yosys and Python 3 with pytest, with the SKY130 kit under PDK_ROOT (default /opt/pdk).

```
make         # netlists, logic benches, and the whole circuit calibrated at typical
make test    # pytest, then signoff run on each configuration, then signoff/pending
```

`make` prints the search results and the readings at 0, 35 and 70 °C. `make test` ends with signoff's verdict. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. `.ci/run` installs what it uses and runs `make test`.

## 4 Files

The table lists the folders.

| Folder | Contents |
|---|---|
| xschem | leaf schematics, and the scripts that type out the DAC and buffer schematics |
| spice | ts_sense and ts_top |
| rtl | ts_cal |
| benches | ngspice decks, the calibrate command bench, Icarus benches of ts_cal |
| tsense | measurement code that the benches' posts call |
| signoff | sign-off configuration, the project's copy of the locked limits, the pending list |
| tests | pytest tests and their cases |
| doc | design review table and design notes |
