# TS1 Temperature Sensor Datasheet

## 1 Description

TS1 is a microwatt on-chip temperature sensor IP for SKY130. Its analog output is 1.000 mV per kelvin, so the output in millivolts is the die temperature in kelvin, and it drives the 1 pF sampling load of the host ADC. After a one-point trim at 35 °C it reads within ±2.0 °C from 0 to 70 °C at 1.6 to 2.0 V.

The sensing element is a stack of three sub-threshold nfet_01v8 pairs, each device with its body tied to its own source in an isolated p-well, whose ΔVGS add up to a voltage proportional to absolute temperature. A self-biased sub-threshold current reference with start-up feeds the stack. A 6-bit current-steering DAC trims the current-density ratio of the lowest pair, which scales the slope through absolute zero, so one trim point corrects slope and offset together. A unity-gain PMOS-input OTA buffers the stack onto the output. During calibration a continuous-time comparator compares the output with a reference voltage from the tester, and the successive-approximation logic ts_cal sets the trim code. In the field the host loads the code it stored at test after every power-up.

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

The reading is T = V(out) / (1.000 mV/K) − 273.15 °C.

## 2 Pins

The IP has the pins below. The digital pins swing between vss and vdd.

| Pin | Block | Direction | Function |
|---|---|---|---|
| vdd, vss | ts_top | supply | 1.6 to 2.0 V |
| out | ts_top | analog output | V(out) = T in kelvin, in mV, into the ADC's 1 pF |
| vref | ts_top | analog input | tester reference during calibration, 308.15 mV at 35 °C, may float in the field |
| cmp | ts_top, ts_cal | digital | high when out is above vref, low while cal_en is low |
| trim[5:0] | ts_cal to ts_top | digital | trim code, reset to 40 |
| cal_en | ts_cal to ts_top | digital | comparator on and half-LSB unit steered, high during a search |
| clk | ts_cal | input | 10 kHz from the host |
| rst_n | ts_cal | input | asynchronous reset, low active, released within 25 µs after a falling clock edge |
| start | ts_cal | input | starts a search, taken on a rising clock edge |
| load | ts_cal | input | copies trim_in into trim, taken on a rising clock edge |
| trim_in[5:0] | ts_cal | input | stored code for load |
| en_in | ts_cal | input | high for the continuous mode; in the duty-cycled mode high for each sample |
| en | ts_cal to ts_top | digital | every analog block on; follows en_in and is also high during a search |
| valid | ts_cal | output | high from WAKE = 2 clocks after en rises until en falls; out is settled while it is high |
| done | ts_cal | output | high from the end of a search until the next start, load or reset |

## 3 Operating conditions

The IP is specified over the conditions below. The sign-off corners tt (1.8 V, 27 °C), ss_cold (ss, 1.6 V, 0 °C, high resistance and capacitance) and ff_hot (ff, 2.0 V, 70 °C, low resistance and capacitance) span them.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.6 | 1.8 | 2.0 | V |
| Die temperature | 0 | | 70 | °C |
| Output load | | 1 | | pF |
| Clock of ts_cal | | 10 | | kHz |
| Trim temperature | | 35 | | °C |
| vref at the trim temperature | | 308.15 | | mV |

## 4 Characteristics

Every figure in this section comes from the final run, `make test` as `.ci/run` ran it in a fresh clone on 2026-12-25 (signoff 1.6c, SIGNOFF PASS on both configurations, 17.5 minutes on 8 cores for the whole of `.ci/run`), unless it names another. In that run ts_sense (the reference and the core) is simulated from its extracted layout with SA and SB on every transistor (extracted with stress) and with the pocket junctions beside it, and ts_dac, ts_buf and ts_cmp from their schematics, because they are not drawn. signoff therefore labels every whole-circuit row "on the schematic". The slope and the trim range are fitted by doc/plot_datasheet.py from the trim bench's sweeps in the same run.

The table gives the figures at each corner.

| Parameter | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Supply current, every analog block active | ≤ 1.0 at tt | 0.342 | 0.287 | 0.469 | µA |
| Output slope, 0 to 70 °C at the best code | | 0.9953 | 0.9961 | 0.9950 | mV/K |
| Error after calibration by ts_cal at 35 °C, read at 0, 35 and 70 °C | ≤ 2.0 | 0.525 | 0.163 | 0.351 | °C |
| Error after one-point trim at the best code, 0 to 70 °C in 5 °C steps | ≤ 2.0 | 0.374 | 0.163 | 0.351 | °C |
| Error before trim, at the reset code 40 | printed | 1.712 | 1.246 | 2.410 | °C |
| Best code at 35 °C | 1 to 62 | 37 | 38 | 36 | |
| LSB at the best code | | 0.612 | 0.623 | 0.600 | °C |
| Largest LSB among reachable codes | | 1.047 | 1.049 | 1.045 | °C |
| Trim range about the best code | | −17.6 / +20.6 | −18.2 / +20.1 | −17.0 / +21.2 | °C |
| Shift of ptat from diffusion stress at the best code and 35 °C, against the kit's reference distances | ≤ 2.0 at tt | 0.753 | – | – | mV |
| Output shift over 1.6 to 2.0 V at 35 °C, worst of best code, code 0 and code 63 | ≤ 1.0 | 0.114 | 0.117 | 0.111 | °C |
| Output settling after a 10 µs supply ramp | ≤ 2.0 | 0.149 | 0.206 | 0.099 | ms |
| Reference start-up after a 10 µs ramp | ≤ 1.0 | 0.085 | 0.124 | 0.055 | ms |
| Reference start-up after a 10 ms ramp | ≤ 1.0 | 0 | 0 | 0 | ms |
| Output 2 ms after 10 ms at 1.0 V and a 10 µs return, against its operating point | ≤ 1.0 | 0.024 | 0.009 | 0.017 | °C |
| Buffer phase margin into 1 pF and the comparator, smaller of idle and searching, from a double-injection probe | ≥ 55 | 64.8 | 65.1 | 64.2 | ° |
| Calibration search, distance from the best code (three searches) | ≤ 1 | 1 | 0 | 0 | LSB |
| Restored output against each stored code's operating point, codes 8 and 56 | ≤ 1.0 | 0.002 | 0.001 | 0.006 | °C |

A start-up time of 0 means that the reference tracks the slow ramp and is within 5 % of its working value when the ramp ends. The stress shift compares ptat on the extracted ts_sense with its SA and SB against the same netlist with SA and SB at the kit's reference distances. At tt the best code's output lies almost midway between codes 37 and 38 (307.85 and 308.46 mV against 308.15 mV), and the search, which rounds by the half-LSB unit, ended on 38, which is why the calibrated error at tt is larger than the error at the best code. The error after trim at 0, 35 and 70 °C is plotted below for every corner, on the extracted core.

![Error after trim against temperature](error_vs_temperature.png)

Mismatch is judged on 30 fixed-seed samples at tt, each trimmed at the code that its own comparator trip point picks. The table gives the results of the same run.

| Parameter | Limit | Value | Unit |
|---|---|---|---|
| Worst error after trim, 30 samples | ≤ 3.0 (stretch 1.5, missed) | 1.600 (sample 18) | °C |
| Worst error after trim at each sample's best code | | 0.847 | °C |
| Worst error before trim at code 40 | printed | 7.32 | °C |
| Best codes of the 30 samples | | 28 to 44 | |
| Comparator trip offset in the whole circuit, σ of 30 samples | | 0.45 | mV |

Sample 18's comparator offset of 0.96 mV picks code 42 against its best code 40, and it alone misses the stretch row. The offset-cancelled calibration of the next release is aimed at that tail.

The histogram shows the worst error after trim of the 30 samples, with the 1,000 samples of the model's mismatch sweep (section 8) behind them.

![Error under mismatch](error_mismatch.png)

The output at 35 °C moves with the trim code as below. The step grows with the code because the trim acts through ln N1, which is why the typical part is centred near code 40.

![Output against trim code](output_vs_code.png)

## 5 Operating modes

In the continuous mode the host holds en_in high, every analog block runs, and out can be read at any time. In the duty-cycled mode the host raises en_in for each sample and lowers it after the reading. While en is low, ts_bias pulls vbp to vdd, which turns off every PMOS source of the IP, and holds its mirror gate and start-up node at vss, ts_core holds the deep n-well node wb at vdd, and ts_buf pulls out to vss. When en rises, the start-up kick fires as at power-up. valid rises WAKE = 2 clocks (0.2 ms at 10 kHz) after en, and the host reads out while valid is high. WAKE covers the slowest wake of the transistor benches (0.096 ms at ss_cold in the final run) with over 50 % margin. A search started while en is low raises en and waits WAKE clocks before its first bit, and en stays high until the search ends.

The table gives the mode's figures from the final run, with ts_sense extracted with stress and the other blocks from their schematics.

| Parameter | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Wake, from the rise of en until out stays within 0.1 °C of the working state, after 2 ms and 0.2 ms asleep | ≤ 1.0 | 0.079 | 0.096 | 0.066 | ms |
| Sleep current, en low (gmin 1e-15 S) | ≤ 1 at tt | 0.013 | 0.005 | 0.103 | nA |
| Duty-cycled reading when valid rises, against the continuous reading, ts_cal co-simulated | ≤ 0.1 | 0.0014 | 0.0010 | 0.0070 | °C |
| Charge drawn in one awake window of WAKE clocks | | 196 | 129 | 238 | pC |
| Mean supply current at 10 samples a second | printed | 1.98 | 1.30 | 2.48 | nA |

The mean current is the awake charge times the sample rate plus the sleep current. Much of the awake charge is the wake itself, a pulse of about 6 µA for about 20 µs while vbp falls from vdd through the kick (design notes, section 13, on the first drawing). In sleep, ts_dac and ts_cmp draw 11.2 pA and 0.69 pA at tt, and 11.9 pA and 0.72 pA with vbp pushed 0.1 V above vdd, so their sleep current is junction leakage (the same holds within 6 % at ss_cold and ff_hot).

## 6 Output noise, sampling and supply

The host ADC sees out with the noise of the core and buffer, the kick of its own sampling capacitor and a supply that carries the front end's transmit and clock disturbances. The figures below come from the final run, at code 40, with ts_sense extracted with stress and the other blocks from their schematics.

The output noise is an estimate from ngspice's .noise analysis, beside a hand estimate that takes 2qI for every device with gm = I/(n·UT) at the operating point (design notes, section 14). The noise analysis converges only with a 100 GΩ shunt from every node to ground, which moves the operating point of wb and out, so the .noise figures below understate the output noise. Most of it is a white plateau near 510 nV/√Hz up to the buffer's bandwidth, led by the buffer's NMOS load and the top pair. The table gives it at each corner.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Noise density at 1 Hz | 9,023 | 8,838 | 9,334 | nV/√Hz |
| Noise density at 10 kHz | 512 | 507 | 523 | nV/√Hz |
| Integrated noise, 0.1 Hz to 1 MHz | 138 | 129 | 154 | µV rms |
| The same as a reading | 0.138 | 0.129 | 0.154 | °C rms |
| Hand estimate, 0.1 Hz to 1 MHz | 194 | 186 | 206 | µV rms |
| .noise over the hand estimate | 0.71 | 0.70 | 0.75 | |
| Noise that the comparator sees during a search, referred to its input | 109 | 104 | 115 | µV rms |

On the hand estimate a single sample reads within about ±0.6 °C at 3σ. A host that averages N samples taken further apart than the buffer's settling divides the white part by √N. The ratio under 1 comes in part from the shunt and in part from ptat's pocket junctions, which add a second pole that the hand estimate leaves out.

When the host's sampling switch closes, its capacitor shares charge with out, and out must recover before the sample is taken. The acquisition bench connects 1 pF, precharged to vss and then to vdd, through 1 kΩ and gives the time until out stays within 0.1 °C of its settled value. A host must allow this time from the closing of its switch, or keep the switch closed from the rise of en until valid, so that the wake covers the recovery.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Acquisition from a capacitor at vss | 17.0 | 19.0 | 14.8 | µs |
| Acquisition from a capacitor at vdd | 28.6 | 31.2 | 25.0 | µs |
| Largest excursion of out at the kick | 630 | 554 | 697 | mV |

The supply rejection is the gain from vdd to out. The deep n-wells of the core's pockets sit at wb, held from vdd by a diode-connected PMOS, so the pocket junctions filter the supply instead of coupling it onto the stack. What remains above 1 kHz is mostly vbp's tracking of vdd. 50 mV of sinusoidal ripple on vdd moves the mean of out, because the stack rectifies what reaches it. The table gives both.

| Parameter | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Gain from vdd to out at 1 kHz | | −66.6 | −65.2 | −65.8 | dB |
| Gain from vdd to out at 100 kHz | ≤ −20 | −22.6 | −21.8 | −23.0 | dB |
| Gain from vdd to out at 1 MHz | | −36.9 | −36.5 | −37.1 | dB |
| Shift of out's mean, 50 mV at 100 kHz | ≤ 0.5 | −0.097 | −0.148 | −0.064 | °C |
| Shift of out's mean, 50 mV at 1 MHz | ≤ 0.5 | −0.283 | −0.310 | −0.280 | °C |
| Ripple at out, peak to peak, 100 kHz | | 7.36 | 8.07 | 7.00 | mV |
| Ripple at out, peak to peak, 1 MHz | | 1.39 | 1.46 | 1.35 | mV |

The redrawn core's larger pockets carry more of the supply onto the stack than the first drawing's did (−25.5 dB at 100 kHz and 0.229 °C at 1 MHz at ss_cold), so both rows are met with less margin (design notes, section 7.1).

![Supply rejection against frequency](supply_rejection.png)

The buffer's loop is judged where the comparator decides, at 35 °C with vref at out's operating point, broken by a double-injection probe across ts_buf's feedback tie. The closed loop from ptat to out peaks at most 1.009 there (limit 1.10), and the margin at the trip is 64.0 to 65.6 degrees.

## 7 Trim and calibration

A start pulse raises cal_en, waits one clock for the comparator to bias, then tests bits 5 to 0 in three clocks each (set and settle, then two synchronising clocks). A search takes 19 clocks, 1.9 ms at 10 kHz, which the logic bench checks for all 64 targets. While cal_en is high the half-LSB unit lowers out by half an LSB, so the search rounds to the nearest code once cal_en falls. The whole-circuit calibration (ts_cal co-simulated in Icarus) searched with vref at 308.15 mV and at the outputs of codes 8 and 56. It ended on the best code in eight searches of nine; at tt the search at 308.15 mV ended on code 38, one above the best code 37, within the one LSB of the search row.

After power-up the host must hold rst_n low over a rising clock edge and then load its stored code. The restore run ramps the supply in 10 µs, loads codes 8 and 56 in turn, and finds trim holding 40, 8 and 56 in its three windows at every corner, with out within 0.006 °C of each code's operating point.

ts_cal is hardened by the kit's stock OpenROAD flow on sky130hd (`make flow`, or the flow bench of the sign-off run), timed at the slow (ss, 1.60 V, −40 °C) and fast (ff, 1.95 V, −40 °C) Liberty with a 5 % derate. The flow's own LVS step fails as installed and was not run. The table gives the routed result of the final run.

| Parameter | Limit | Value | Unit |
|---|---|---|---|
| Detailed-route violations | 0 | 0 | |
| Worst setup slack (slow 998.520, fast 999.576) | ≥ 0 | 998.520 | ns |
| Worst hold slack (slow 0.306, fast 0.124) | ≥ 0 | 0.124 | ns |
| Cells, taps included | | 152 | |
| Cell area | | 1,363 | µm² |
| Die | | 60 × 60 | µm |

## 8 Behavioural model

The Verilog-A model (model/ts_sense_model.va, compiled by OpenVAF with `make model`) covers the core and the trim DAC, and carries the buffer as a gain and an offset:

    V(n1)   = η(T)·UT·[ln(K1·(3I + F + D)/(I + F − x(code))) − ln d],   d = 1 − exp(−V(n1)/UT)
    V(ptat) = V(n1) + η(T)·UT·ln(N2·N3) + Vos + c·(T − T0)²

x(code) is the DAC current into n1, and d is the drain factor of A1, solved from the model's own V(n1). The model bench fits the parameters at code 40 from block simulations of the extracted ts_sense and the DAC at the same corner, runs the model into the transistor-level ts_buf, and compares it with the whole circuit on transistors at out. The model and its fit are described in model/README.md.

The fitted parameters at tt from the final run are listed below.

| Parameter | Value | Parameter | Value |
|---|---|---|---|
| η | 1.5347 | η drift | 202 ppm/K |
| K1 | 3.787 | N2·N3 | 104.7 |
| Vos | 18.66 mV | c | −0.102 µV/K² |
| I | 27.32 nA | I drift against the DAC | 370 ppm/K |
| F | 45.52 nA | D | 8.65 nA |
| Buffer gain | 0.99921 | Buffer offset | 0.391 mV |

The model agrees with the transistors as follows in the final run, at tt.

| Parameter | Limit | Value | Unit |
|---|---|---|---|
| Agreement at the best code (37), 0, 35 and 70 °C | ≤ 0.3 | 0.012 | °C |
| Agreement at codes 0, 40 and 63, 0, 35 and 70 °C | ≤ 0.3 | 0.041 (code 0, 70 °C) | °C |

Two long sweeps run on the model outside CI. Each was run once on 2026-12-25 in the fresh clone of the CI run of commit d42b555, after it (the final run's code differs from it only in how tsense.stress reads a netlist line, and every sign-off figure of the two runs is the same), with `make -o layout -o netlists model-mismatch` and `make -o layout -o netlists model-linearity`, both exiting 0 (`-o` keeps make from rebuilding the layout and netlists that the CI run had built). The datasheet's plots were drawn in the same clone. Their parameters come from the model bench at each corner.

The mismatch sweep draws 1,000 samples at tt (seed 1). Threshold σ is taken from the combined models' AVT on the schematics' device areas, PMOS mirror currents move by their gm/ID, the comparator σ (0.417 mV) comes from 30 samples of the comparator bench, and the buffer offset σ is 1.285 mV. Each sample is trimmed at 35 °C by the search with its own comparator and buffer offsets, and read from 0 to 70 °C in 5 °C steps. The reference current itself is not varied. The table gives its results.

| Parameter | Value | Unit |
|---|---|---|
| Worst error after trim, code picked by the comparator | 2.483 (sample 500) | °C |
| Mean of that error | 0.575 | °C |
| Samples over 1.5 / 2.0 / 3.0 °C | 5 / 1 / 0 | |
| Worst error after trim at the best code | 0.900 | °C |
| Worst error before trim at code 40 | 8.044 | °C |
| Best codes | 27 to 47 | |

Sample 500 has a comparator offset of −1.62 mV (3.9 σ), which picks code 31 against its best code 34. In the final run's 30 samples of the whole circuit, the comparator trip offset has a σ of 0.45 mV, 1.07 times the 0.417 mV of the comparator bench, which is within the scatter of 30 samples.

The linearity sweep reads every code at 0, 35 and 70 °C at each corner. Every corner is monotonic at every temperature. The table gives the range and the step sizes.

| Corner | Temperature (°C) | Range, code 0 to 63 (°C) | Smallest LSB (°C) | Largest LSB (°C) |
|---|---|---|---|---|
| tt | 0 | 33.94 | 0.333 | 0.924 |
| tt | 35 | 38.27 | 0.377 | 1.037 |
| tt | 70 | 42.59 | 0.421 | 1.149 |
| ss_cold | 0 | 33.99 | 0.333 | 0.927 |
| ss_cold | 35 | 38.33 | 0.377 | 1.040 |
| ss_cold | 70 | 42.66 | 0.422 | 1.152 |
| ff_hot | 0 | 33.90 | 0.333 | 0.922 |
| ff_hot | 35 | 38.23 | 0.377 | 1.034 |
| ff_hot | 70 | 42.54 | 0.421 | 1.146 |

At tt and 35 °C the steps either side of code 37 are 0.607 and 0.618 °C.

## 9 Layout and area

ts_sense (the reference and the core) is drawn by one Magic script with the kit's device generators (`make layout`). The core lies in two rows, the lower one the upper turned 180° about the cell's centre, with A1 as one strip across the centre, so that every pair's centroid lies on the centre. Each isolated p-well is split into two deep n-well pockets, one a row. Every array is continuous diffusion ending in dummies that share it, and the script writes each finger's SA and SB to a report, so that the extraction that every bench simulates carries the diffusion stress. The A and B stress means of pairs 1 to 3 differ by −0.0006, +0.0118 and +0.0118 µm⁻¹ (`make check-layout`, limit 0.05 µm⁻¹). The deep n-wells sit at wb, held from vdd by a diode-connected PMOS, so that supply ripple does not reach the stack through the pocket junctions. vdd and vss run as metal4 straps along both long edges, and every pin covers its strap's or wire's width. It passes KLayout's and Magic's DRC and LVS in `signoff run signoff/ts_sense.toml` (final run), and its bounding box is 190.74 × 40.60 µm, 7,744 µm² against the 8,000 µm² row.

![Layout of ts_sense](ts_sense_layout.png)

The other analog blocks are not drawn. Their area is estimated from their schematics' device area at the drawn ts_sense's own ratio of cell to device area (4.65), which holds the deep n-well pockets, the dummies and the straps and so overstates plain arrays. ts_cal is the routed die of the flow. The table gives the estimate, printed by doc/plot_datasheet.py.

| Block | Device area (µm²) | Cell area (µm²) | Source |
|---|---|---|---|
| ts_sense | 1,665 | 7,744 | drawn |
| ts_dac | 1,257 | 5,846 | estimated |
| ts_buf | 561 | 2,609 | estimated |
| ts_cmp | 2,054 | 9,554 | estimated |
| ts_cal | 1,363 (cells) | 3,600 | routed die |
| Total | | 29,353 | |

The estimate is 0.029 mm², over the 0.02 mm² that the architecture budgets for the whole IP, and the assembled top that will judge it is not built yet. The comparator's input pair and load, sized for offset, are its largest part.

## 10 Verification

The final run judged two configurations, after pytest and `make check-layout`. signoff/ts_sense.toml judges the drawn ts_sense alone (DRC, LVS, extraction, start-up after 10 µs and 10 ms ramps, and its area). signoff/tsense.toml judges every row of the specification and the project's own rows at tt, ss_cold and ff_hot, with the extracted ts_sense, with its SA and SB, in every bench. Both ended SIGNOFF PASS. signoff/pending lists the rows and faults of the offset-cancelled calibration and the cells of the drawn top that are not built yet, and two findings on the architecture and tool notes, and no row that is built stands in it. Every planted fault was caught in that run, as the table shows.

| Fault | Slip | Row that failed |
|---|---|---|
| fault_startup_open | MK's drain cut in the schematic and the layout | bias_startup, 13 ms |
| fault_sleep_short | MK's source back on vdd, without its series switch | sleep_current, 12,782 nA |
| fault_stress | A3 back on its own diffusion islands | stress_shift, 11.35 mV |
| fault_layout | half of B2 drawn in the n1 well | LVS of ts_sense, n1 and n2 shorted |
| fault_model_circuit | bit 4 of the DAC one unit short | model_codes, 0.706 °C |
| fault_logic | cmp synchroniser on the rising edge | logic_bench, 75 failures |
| fault_start_tied_low | start decoded on the wrong level | cal_search, 64 LSB (no search finished) |
| fault_load_tied_low | load taken only after a finished search | restore, 18.2 °C |

What is not covered: ts_dac, ts_buf and ts_cmp are simulated from their schematics with junction areas and estimated wire loads, not from a layout, so they carry no diffusion stress. SA and SB are the only layout-dependent instance parameters added to ts_sense's extraction; the kit's nfet_01v8 model sets no well-proximity model, so none is simulated. The output noise is an estimate from .noise, made with a 100 GΩ shunt from every node to ground, which moves the operating point, and whose weak-inversion channel noise the kit does not model after 2qI, so the hand estimate is printed beside it. The host's sampling switch is modelled as an ideal switch of 1 kΩ. The deep n-wells' junction to the substrate is extracted as capacitance only, so its leakage, which the wb diode carries, is not simulated. The flow's LVS of ts_cal was not run. The crossed corners and a second mismatch seed were run once outside CI on earlier states of the design (before the wb diode, the comparator's load bias and the redraw against stress), and their results are in doc/design_notes.md. They were not rerun on this one. The error budget reads runs of the first release's drawing and was not rerun either.
