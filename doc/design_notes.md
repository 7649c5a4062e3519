# TS1 Design Notes

Each entry is a design failure met during the work, with its cause and the fix that was kept. Figures name the run that made them.

## 1 Current reference (ts_bias)

| Failure | Cause | Fix |
|---|---|---|
| The reference latched at 1.17 µA at tt, with the cascode and the PMOS mirror in triode. | The wide device with the resistor sat under the diode of the Wilson input side, so the loop gain rose above 1 at high current and the intended point was unstable. | The wide device with the resistor is the diode under the output-side cascode (M4). |
| Relaxation oscillation at tt, with 20 to 150 nA swings. | x is the only high-impedance node, and the poles at g and vbp sit near the loop's crossover. | A MIM capacitor on x. 1.8 pF cured it but stopped ss_cold from starting, 0.1 pF (7 × 7 µm) is stable and starts. |
| Start-up sensed by a chain of NMOS diodes did not start within 3 ms at ss_cold. | No diode chain both draws under 1 nA once running at ff_hot and 2.0 V and beats the junction leakage of the dead state at ss_cold and 1.6 V. | Native start-up devices (nfet_03v3_nvt, gates at vss), which conduct at VGS = 0 in the dead state and are cut off by about −0.4 V and −1 V once the reference runs. |
| Two PMOS diodes from vdd into x raised the current to 54 nA at ff_hot and did not start ss_cold within 2 ms. | The chain still conducts when the reference runs, and cannot lift x to the 0.95 V it needs. | Removed in favour of the native devices. |
| A single native device into g settled at 0.17 nA at ss_cold. | It cuts off at g ≈ 0.2 V, and its small current charges the capacitor on x too slowly. | A second native device into x, and the smaller capacitor. |
| In the whole circuit the native devices left the reference at a few pA: 2.32 ms to start at tt after a 10 µs ramp, and no start within the whole 3 ms and 13 ms runs at ss_cold at either ramp. | The natives charge g and x themselves, and cut off at about 0.26 V, where the loop's own gain lifts a pA current only over several ms against the gate load on vbp. | A sense-gated kick: a minimum PMOS (MK) drives x while a capacitor node s is low, and a unit copy of the reference (MP3) lifts s to vdd once the loop runs, which turns MK off and leaves both at zero current. s starts at vss with the supply at any ramp, and falls to about 0.2 V through the drain junctions when vdd drops, which re-arms the kick. The natives were removed. The startup bench then gave a bias time of 0.107 ms and a settling time of 0.119 ms at ss_cold after a 10 µs ramp, and 0 ms (the reference tracks the ramp) after a 10 ms ramp, at every corner. |
| Large M1 and M2 gates (W=16 L=2) made g oscillate. | About 1.3 pF on g moved its pole into the loop's crossover. | W=4 L=1. The matching of the reference current suffers, which the ratiometric core tolerates. |

These were met in scratch runs of the reference alone at tt, ss_cold and ff_hot, with 10 µs and 10 ms supply ramps and a power cycle, and in the whole circuit through the startup bench (`signoff sim signoff/tsense.toml startup --schematic`).

## 2 Sensing core (ts_core)

| Failure | Cause | Fix |
|---|---|---|
| With A and B devices of equal length (L = 2), V(ptat)/T was 0.68 % high at 0 °C and 0.42 % low at 70 °C against 35 °C, outside the 0.1 % of R1. | Drain-induced barrier lowering: the A device of each pair runs at a higher drain voltage than the B device, which adds about 4.5 mV to each pair's ΔVGS, and that offset does not scale with T. | A devices longer (L = 2.36) than B devices (L = 2), so that the A device's smaller DIBL cancels the term. The best of the swept lengths left 0.046 % at tt, 0.054 % at ss_cold and 0.065 % at ff_hot. |
| A density ratio taken from a textbook slope factor gave too little output. | The simulated sub-threshold slope factor of nfet_01v8 at these densities is near 1.5, and ΔVGS = n·UT·ln(N). | Current-density ratio N near 14 per pair: B1 and B3 W = 144 against A1 W = 36, with the pair currents set by the feeds. |
| Feeds made of stacked unit copies gave 0.73 to 0.79 of a unit current. | The stacked copies lose drain headroom at the top pairs, and their output conductance shares the current. | One unit copy (W = 2, L = 4) a pair, each a separate instance. |
| With the substrate as body (no isolated p-wells), V(ptat)/T was 0.526 % high at 0 °C and 0.448 % low at 70 °C, and the trimmed core read +1.44 °C at 0 °C and −1.54 °C at 70 °C. | The body effect of the upper pairs adds a term that depends on the source voltage and not on T. | Bodies tied to sources, in deep n-well isolated p-wells. The A and B device of a pair then sit in different wells, so the layout must split each well into two pockets mirrored about A1 to give each pair a common centroid (the layout rule of ts_sense). |

The core figures came from a core-only schematic bench (`benches/core.sp`) run through `signoff sim` at tt, ss_cold and ff_hot with body tied to source, and once with the bodies moved to vss.

## 3 Trim DAC (ts_dac)

| Failure | Cause | Fix |
|---|---|---|
| Binary weights by device width (W/L scaling) were far from binary. | Narrow PMOS devices carry 4 to 6 times their drawn share of current, and the longest usable L (20 µm) cannot make the small weights. | Current division: a head of two unit copies feeds a series-parallel splitter of 63.5 equal units (W = 4, L = 4), whose branches are binary. |
| The half-LSB unit made of two units in series gave 0.575 of its target. | Series devices in sub-threshold do not halve the current; the lower device's drain voltage sets it. | One device of W = 4, L = 7.2, sized by simulation to half a unit. |
| The DAC's leakage showed a current step of several pA at every code. | ngspice's default gmin of 1e-12 S across the off switches, not the circuit. | gmin = 1e-15 in the DAC bench. |
| The LSB at the typical best code was 0.69 °C, against the 0.6 °C of the specification's DAC. | With F = 2I the LSB at the ln-midpoint of the range is nUT·(F/63.5)/√(I(I + F)), 15 % above 0.6 °C, and the range (about ±20 °C) was far wider than the untrimmed spread needs. | Twelve more splitter units under the head that always feed n1, so F = 2I·63.5/75.5 ≈ 1.68I while the DAC still draws 2I at every code. The LSB at the best code (39) is 0.60 °C, the largest reachable LSB 0.97 °C and the range 36 °C (schematic, `signoff sim signoff/tsense.toml trim --corner tt --schematic --samples 0`). |

The DAC figures came from the schematic, in `benches/dac.sp` through `signoff sim`. With F = 2I they were an LSB of 0.770 nA at tt, DNL 0.023 LSB, monotonic at all three corners, and a worst DNL of 0.52 LSB in 30 mismatch samples. With the dump units the LSB is 0.647 nA and the DNL 0.023 LSB at tt, and n1 takes 7.84 nA at code 0 (`signoff sim signoff/tsense.toml dac --corner tt --schematic --samples 0`).

## 4 Output buffer (ts_buf)

| Failure | Cause | Fix |
|---|---|---|
| A simple NMOS current-mirror load left the gain under the 60 dB that a gain error well under 0.1 °C needs. | The load's output conductance. | A self-cascode NMOS load (W = 20, L = 4 over W = 1.5, L = 16), 61 to 69 dB. |
| The tail source had too little headroom with narrow pair devices. | The PMOS pair's VGS at the 0.3 V common mode, which a narrow device raises. | Pair of four parallel W = 5, L = 8 devices a side, leaving 252 mV for the tail. |

Phase margin 85° at all corners into 2.5 pF and input offset σ 1.01 mV from 30 samples came from a buffer-only schematic deck run in scratch, which is not kept in the project. The project's loop bench (`benches/loop.sp`, the buffer in the whole circuit into 1 pF and the comparator) gave 80.0° to 82.9° in the full run `signoff run signoff/tsense.toml` on the schematic.

## 5 Comparator (ts_cmp) and trim logic (ts_cal)

| Failure | Cause | Fix |
|---|---|---|
| The logic bench counted 73 failures with a synchroniser clocked on the rising edge. | The comparator's decision was sampled in the same edge that moved the code (review finding R2). | Two-flop synchroniser on the falling edge, three clocks a bit. |
| 19 nA of supply current with cal_en low. | The pull-up that held y high fought the second stage. | A separate switch (MS2) that turns the second stage off with the pull-up. |
| A systematic input offset. | The second stage's device (M7) was too narrow for the first stage's quiescent drain voltage. | M7 at W = 2.8, L = 1. |
| Decisions took 80 to 190 µs. | Large gate load of a long M7 on the first stage's output. | Smaller M7 and the pair drawn as nf = 2; 56 to 77 µs. |

The comparator figures came from the schematic, in `benches/cmp.sp` through `signoff sim`: offset σ 0.417 mV referred to the input from 30 samples at tt, cmp held low with 0.01 nA drawn when cal_en is low.

## 6 Benches

| Failure | Cause | Fix |
|---|---|---|
| One trim run took about 16 minutes in a full run that was stopped after 20 minutes; at that rate the 30 mismatch samples and three corners alone would have needed over an hour of the machine's eight cores. | signoff runs ngspice in its HSPICE compatibility mode, in which every dc sweep point runs a whole operating-point search from scratch (about 300 Newton iterations with gmin stepping here) instead of starting from the previous point. The same sweep without that mode took about 7 iterations a point. | The trim bench sweeps all 64 codes only at 35 °C, runs the search's six decisions as the logic does, and reads 0 to 70 °C only at the best, picked and reset codes; the supply bench sweeps the supply only at the best code and codes 0 and 63. The posts fail a run whose blocks miss a code that a figure needs, or whose decisions are not the six that the search tests. A trim run then took about 100 s with eight runs sharing the machine. |
| The comparator bench's check of cmp with cal_en low could never fail. A copy of the deck with cal_en left high still read 0.34 mV. | out sat 0.15 mV below vref during that transient, where an enabled comparator holds cmp low as well. | out steps to 10 mV above vref before cal_en falls. The same copy with cal_en left high then reads 1.80 V and 76.5 nA, and the row cmp_idle_level can fail (schematic, `signoff sim signoff/tsense.toml cmp --corner tt --samples 0`). |
| In a fresh clone with /usr/bin ahead of /usr/local/bin on PATH, every co-simulated bench (calibrate, restore and duty) stopped with "VVP input file 12.0 can not be run with run time version 13.0", and the faults that fail calibrate's and restore's rows could catch nothing (.ci/run on 2026-12-25, SIGNOFF FAIL on tsense). | The machine holds the distribution's Icarus 12.0 in /usr/bin and Icarus 13.0 in /usr/local/bin, and ngspice's d_cosim runs every .vvp in the 13.0 runtime beside it. The benches compiled ts_cal with the first iverilog on PATH. | ts_cal is compiled by the first iverilog on PATH whose version matches the runtime that ngspice loads (tsense/cosim.py), and `make signoff` names that compiler before the first bench, or stops with one line when none matches. restore then held codes 40, 8 and 56 with /usr/bin first (`signoff sim signoff/tsense.toml restore --corner tt --samples 0`, error_c 0.0017 °C). |

The iteration counts came from `rusage totiter` on a copy of the trim deck at tt, run with and without signoff's ngspice start-up file.

## 7 Drawn core (ts_sense)

| Failure | Cause | Fix |
|---|---|---|
| With the kit's p-well to deep n-well diode subcircuit beside the core, the operating point was false (n1 at −26 mV, 1.3 µA in MA2) and the trim bench's operating point failed. | The subcircuit's diode has a series resistance of 0.9 nΩ·µm², so a pocket of 500 µm² puts about 6·10¹¹ S between the p-well and an inner node, and rounding in the solver leaves microamps of error at nodes that carry nanoamps. | The kit's own pw2dn model without the resistor (pw2dn_noresistor), loaded by the sign-off configuration, with its capacitance scaled by the combined models' corner factor. The core bench then gave 0.048 % flatness at tt (schematic, `signoff sim signoff/tsense.toml core --corner tt --schematic`). |
| MA2 (nf = 5), MB2 (nf = 29) and MA3 (nf = 3) could not be halved between the two pockets of their wells (design review L1). | Odd finger counts. | Even counts of 4 µm fingers: MA1 10 with MB1 36, MA2 4 with MB2 24, MA3 2 with MB3 24. Pair 3 keeps its density ratio, pair 2 moves from 5.8 to 6.0 and MA1's wider gate lowers N1, so together with the DAC's new full scale the typical best code stays at 39, next to the ln-midpoint of the range (schematic, `signoff sim signoff/tsense.toml trim --corner tt --schematic --samples 0`). |
| R1 drawn as a serpentine of 178 segments of 9.5 µm was extracted 1.6 % long (1709.9 µm against 1683 µm). | The bends of the snake add length. | Segments of 9.35 µm. |
| A PMOS n-well of the reference failed nwell.7 (4.5 µm to deep n-well). | It sat beside the deep n-well of the core row, and joining it to the deep n-well's ring left the joining shape's own edges in the check. | The reference's PMOS and MK arrays sit lower in the cell (y = −11 µm). |
| Via pads wider than their wires failed the metal1, metal3 and via2 enclosure rules. | Notches where a pad meets a narrower wire. | Metal3 stubs as wide as their pads, a 0.32 µm metal1 gate lead, and asymmetric metal2 pads under via2. |
| Slivers at the PMOS gate bars in DRC. | The generator snaps a pfet's diffusion centre to the 5 nm grid (−0.18 rather than −0.1775 µm). | The layout script rounds the same way. |
| A start-up fault that patched only the schematic no longer failed bias_startup. | Every bench now simulates ts_sense from its extracted layout. | The planted fault also drops MK's drain lead in the layout script, and its build is `make netlists layout`. With it the startup bench gave 3.01 ms after the 10 µs ramp and the whole 13 ms run after the 10 ms ramp at ss_cold, against 0.126 ms and 0 clean (extracted, `signoff sim signoff/tsense.toml startup --corner ss_cold` in a patched copy). |

The first drawing passed KLayout's and Magic's DRC, LVS and extraction in `signoff run signoff/ts_sense.toml`, with a bounding box of 6,846 µm² and pockets of 387.41 µm² (n1), 289.35 µm² (n2) and 219.91 µm² (ptat) a side. It was redrawn against diffusion stress, below.

### 7.1 Redraw against diffusion stress

"The final run" below is `make test` as .ci/run ran it in a fresh clone on 2026-12-25 (signoff 1.6c), with ts_sense extracted with its SA and SB and the other blocks from their schematics.

| Failure | Cause | Fix |
|---|---|---|
| The first drawing's trimmed error was 1.89 °C at tt (best code 8, untrimmed 14.0 °C) and 1.84 °C at ff_hot (best code 6) once the stress was simulated, against 0.265 and 0.319 °C without it. ptat at 35 °C moved by +15.0 mV against the same netlist at the kit's reference distances. At ss_cold the trim run fell into a false operating point (code 9 read 0.363 V in the temperature sweep). These runs were `signoff sim signoff/tsense.toml stress --corner tt` and `... trim --corner tt` and `--corner ff_hot` on a scratch annotation of the first drawing, with SA and SB taken from the generator's geometry (A3's islands at SA = SB = 0.29 µm); that netlist and its records were not kept in the project. | A3's real finger sat alone on its own diffusion island, while B3 was a long strip. The kit's nfet_01v8 moves the threshold with 1/(SA + L/2) + 1/(SB + L/2), and Magic's extraction carries no SA or SB, so no bench had seen it (design review D1). | Continuous diffusion ending in shared dummies for every array, in two rows point-symmetric about the cell's centre (below), and the extraction annotated with each finger's SA and SB from the layout script's report, which every bench simulates. The stress shift is 0.753 mV at tt, and the trimmed error 0.374, 0.163 and 0.351 °C at tt, ss_cold and ff_hot (the final run, extracted ts_sense with stress). |
| R1 extracted 0.4 % long in a first cut of the redrawn reference, as the layout script's comment records (that run's records were not kept). | The generator centres the serpentine's segment, and a segment length with an odd 5 nm half puts its ends off the grid. | Segments kept to whole 10 nm. R1 extracts at 1,683.3 µm (Magic's extraction in `make layout`). |

Each real finger's stress is 1/(SA + L/2) + 1/(SB + L/2), and a device's is the mean over its real fingers. The A and B devices of a pair sit in different wells, so the two means must agree rather than the fingers themselves. Each row holds one half of every core device, and the lower row is the upper one turned 180° about the cell's centre. A1 is one strip across the centre, between the two rows' deep n-wells, with its ten fingers between three dummies a side. In each row A2 has two fingers between four dummies a side and A3 one finger between five and four dummies, so that their means come within 0.012 µm⁻¹ of B2's and B3's, and each B device has two dummies a side. `make layout` prints the report's pairs: A − B is −0.0006, +0.0118 and +0.0118 µm⁻¹ for pairs 1, 2 and 3 against the 0.05 µm⁻¹ that `make check-layout` allows, and every pair's centroid lies on the cell's centre. The reference's arrays end in two dummies a side (M3, M4 and the PMOS units), five around M1 and four around each pair of M2 units.

The redrawn cell is 190.74 × 40.60 µm, 7,744 µm² against the 8,000 µm² row, with vdd and vss as metal4 straps along both long edges, a 1 µm margin to the boundary and each pin as wide as its strap or wire (design review D2). The pockets are 467.39 µm² (n1), 386.88 µm² (n2) and 224.91 µm² (ptat) a side. With the larger pockets more of the supply reaches the stack through wb: the gain from vdd to out at 100 kHz went from −25.5 dB to −21.8 dB at ss_cold (limit −20 dB), and the shift of out's mean under 1 MHz ripple from 0.229 to 0.310 °C (limit 0.5 °C), both in the final run. Both rows are met, with less margin than before. In the same run the core's flatness at tt went from 0.041 % to 0.078 % (limit 0.1 %), the smallest headroom margin at ss_cold from 34.5 to 30.3 mV, and the DAC's full scale in the model's fit from 42.10 to 45.52 nA; these shifts were not traced to single devices.

The planted fault fault_stress puts A3 back on its own islands. Its report gives pair 3 a difference of 1.22 µm⁻¹, and the stress row reads 11.35 mV (`signoff sim signoff/tsense.toml stress --corner tt --samples 0` on a patched copy), as it did in the final run.

## 8 Error budget

| Failure | Cause | Fix |
|---|---|---|
| The eta-spread estimate (4.1 °C untrimmed) and the corner runs (0.84 to 1.22 °C untrimmed) differed by more than a factor of 2. | The kit's nfet_01v8 and pfet_01v8 corners vary vth0, poly and active CD and the junction and overlap capacitance only. Their oxide and mobility lines are commented out, and nfactor, voff and cit never vary, so the corners hold the slope factor fixed and the threshold shifts cancel within each pair. | The budget keeps a slope-factor spread from the kit's oxide corner (4.148 ± 0.152 nm applied to η − 1, 1.2 % of η) that the corner runs leave out, and sizes the trim range (−18.1 to +18.2 °C about code 39) against it plus the worst untrimmed mismatch sample. |
| The leak bench read 0.020 °C at 70 °C and 0.012 °C at 35 °C. | ngspice's default gmin of 1 pS across each pocket diode passes about 2 pA that does not depend on temperature, as much as the diodes leak. | gmin = 1e-15 in the leak bench, which then reads 0.006 °C at 70 °C and 0.0001 °C at 35 °C. The other benches keep the default gmin, which adds about 0.01 °C to their readings. |
| The device junctions could not be removed from a copy of the circuit. | BSIM4 computes junction currents at setup, so ngspice's alter of AD, AS, PD and PS does not change them. | The leak bench removes only the pocket diodes. The budget estimates the device junctions (0.05 °C at 70 °C) from the kit's junction parameters, and a scratch probe of the BSIM currents at ff_hot agreed within 1 %. |

The smallest drain-source margin at ss, 1.6 V and 0 °C is 34.5 mV over 4 UT, at M4 of the reference, whose VDS is 129 mV. Every device listed is below its threshold there, and the model's vdsat (37 to 58 mV) is under 4 UT, so 4 UT is the stricter bound (`signoff sim signoff/tsense.toml headroom --corner ss_cold`, the same figures on the schematic and on the extracted ts_sense).

## 9 Crossed corners and a second mismatch seed

Each block's shortest bench was run once at the crossed corners of `benches/crossings.toml` by `make crossings`, on the extracted ts_sense and the other blocks' schematics, three runs at a time. All 36 runs ended and every row was met. sf and fs are run cold at 1.6 V, where every branch has its least headroom.

The crossed corners are listed below.

| Corner | Process | Supply (V) | Temperature (°C) | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.6 | 0 | high |
| ff_hot_low | ff | 1.6 | 70 | low |
| ff_hot_rc_high | ff | 2.0 | 70 | high |
| ss_cold_rc_low | ss | 1.6 | 0 | low |
| sf_cold | sf | 1.6 | 0 | nominal |
| fs_cold | fs | 1.6 | 0 | nominal |

The trim and start-up benches gave these figures.

| Corner | Best / searched code | Untrimmed (°C) | error_c (°C) | error_cmp_c (°C) | bias_ms, 10 µs / 10 ms | settle_ms | Reference (nA) |
|---|---|---|---|---|---|---|---|
| ss_cold | 39 / 40 | 0.437 | 0.301 | 0.437 | 0.126 / 0 | 0.136 | 21.1 |
| ff_hot_low | 38 / 38 | 1.530 | 0.249 | 0.249 | 0.063 / 0 | 0.075 | 31.7 |
| ff_hot_rc_high | 41 / 41 | 0.627 | 0.115 | 0.115 | 0.077 / 0 | 0.091 | 23.8 |
| ss_cold_rc_low | 36 / 36 | 2.692 | 0.175 | 0.175 | 0.095 / 0 | 0.107 | 28.5 |
| sf_cold | 39 / 39 | 0.518 | 0.219 | 0.219 | 0.114 / 0 | 0.124 | 23.3 |
| fs_cold | 38 / 38 | 1.227 | 0.220 | 0.220 | 0.107 / 0 | 0.117 | 23.3 |

The loop, core, comparator and DAC benches gave these figures. The comparator and DAC benches bias from a 25 nA bench source, so the passives corners do not reach them.

| Corner | Phase margin idle / searching (°) | Core flatness (%) | Comparator offset (mV) / delay (µs) / tail (mV) | DAC LSB (nA) / DNL (LSB) |
|---|---|---|---|---|
| ss_cold | 82.9 / 80.2 | 0.042 | 0.045 / 59.5 / 253 | 0.645 / 0.033 |
| ff_hot_low | 82.7 / 79.8 | 0.040 | −0.004 / 74.5 / 414 | 0.650 / 0.030 |
| ff_hot_rc_high | 83.1 / 79.8 | 0.034 | −0.016 / 76.9 / 813 | 0.650 / 0.014 |
| ss_cold_rc_low | 82.4 / 79.9 | 0.067 | as ss_cold | as ss_cold |
| sf_cold | 82.8 / 80.1 | 0.048 | −0.011 / 60.7 / 227 | 0.645 / 0.036 |
| fs_cold | 82.8 / 80.2 | 0.050 | 0.053 / 58.1 / 299 | 0.646 / 0.029 |

The comparator's slowest decision (77 µs) fits the 100 µs clock, and its smallest tail headroom (227 mV at sf_cold) is over the 150 mV rule. An earlier pass of the same runs on the schematic of every block also met every row, with a core flatness of 0.096 % at ss_cold_rc_low.

The mismatch rows were run once more with a second seed and 60 samples, on the schematic, beside the fixed-seed 30-sample run.

| Figure | Seed 2, 60 samples | Fixed seed, 30 samples |
|---|---|---|
| Worst error_cmp_c (°C) | 2.011 (sample 20057) | 1.717 (sample 30) |
| Samples over the stretch bound of 1.5 °C | 2 of 60 | 1 of 30 |
| Worst error_c (°C) | 1.126 | 0.950 |
| Best codes | 29 to 48, σ 3.69 | 32 to 48, σ 3.65 |
| Comparator offset in the trim bench, σ (mV) | 0.55 | 0.59 |
| Comparator offset in the cmp bench, σ (mV) | 0.459 | 0.417 |

The commands were `signoff sim -j 3 signoff/tsense.toml trim --corner tt --schematic --samples 60 --seed 2`, the same without the last two options, and `signoff sim -j 3 signoff/tsense.toml cmp --corner tt --schematic` with and without `--samples 60 --seed 2`. The worst seed-2 sample has a comparator offset of +1.65 mV, so its search lands two codes above the best code.

The comparator offset read in the whole circuit (σ 0.55 to 0.59 mV) is about 1.35 times the comparator bench's (0.42 to 0.46 mV) and over the 0.5 mV that the input pair is sized for. The cause was not found. The two benches draw their own samples, and the whole circuit adds the buffer's output and the reference's own spread to the comparator's bias. It sets the worst mismatch samples, and the stretch row stays missed.

## 10 Behavioural model

| Failure | Cause | Fix |
|---|---|---|
| The first block run of the core and DAC gave vbp at 1.41 V and ptat at 1.0 V, with singular-matrix warnings (model bench at tt). | The 1 pF load sat on an out node that no buffer drove. | The load goes only in decks that hold ts_buf. The command benches (calibrate, restore and model) treat a singular matrix as a failed run. |
| Away from code 40 the model's error grew with temperature, to about 0.11 mV at 70 °C (model bench at tt, extracted core, before the drift term). | The core feeds drift against the DAC head by about −0.65 % from 35 to 70 °C, which a fit at code 40 puts into η and K1. | A fitted feed drift (iunit_tc), which leaves about ±0.07 mV in the same bench. |
| A fit at one code could not tell η from K1. | Both scale V(n1) alike at a fixed current ratio. | The bench pushes a test current from n1 into g1 (through B1 only) at code 40, at five temperatures. A unit copy of the feed read 5 % low and could not stand in for B1's current. |
| OpenVAF rejected the model. | `units` is a reserved word. | Renamed. |
| The mismatch sweep moved F by 0.13 % with every mismatch at zero (a unit test of the sweep's draw, on model parameters). | It split the DAC head again by nominal unit counts. | Mismatch is applied relative to the fitted split. A unit test caught it. |

A1 carries every feed, the switched full scale and the twelve fixed units (3I + F + D), where the architecture, section 8, writes 3I + F. The constant factor ends up in K1 either way, and the model writes D out. The model and its fit are described in model/README.md.

## 11 Power-up restore

| Failure | Cause | Fix |
|---|---|---|
| In the first restore run, trim read 0 instead of the reset code 40 until the first load. | rst_n was released at 30 µs, before the first clock edge, and an rst_n that is low from time zero gives ts_cal no reset edge in the co-simulation. | The host holds rst_n low over two rising clock edges, and the bench checks that code 40 is held before the first load. calibrate had the same timing and now holds rst_n over its first clock edge. Its figures at tt did not change (`signoff sim signoff/tsense.toml calibrate --corner tt`: codes 39, 8 and 56 found, error_c 0.270 °C). |
| A stored code that was not taken stopped the bench with an error. | A crash is no catch for a planted fault. | A code that is not held is counted in the figure code_misses, judged by its own row. A missing input or a failed simulation still stops the bench. |

## 12 Trim logic through the flow

| Failure | Cause | Fix |
|---|---|---|
| The first routed run had −0.10 ns of setup slack on the release of rst_n (flow bench, `signoff sim signoff/tsense.toml flow`). | With a half-period budget from the rising edge, the release could land on the falling edge at which both synchroniser flops sample, and the flow could not repair it. | The constraints release rst_n within a quarter period after a falling edge, clear of both edges. calibrate and restore release it 20 µs after the falling edge at 100 µs. |
| Hold and removal misses of up to −0.64 ns after the clock tree, at cmp_meta's reset and from cmp_meta to cmp_sync (the same flow bench). | Port budgets count from the mean clock arrival, so skew and the fast corner show up only once the tree is built. | Timing is repaired in the hook after the clock tree, with the constraints read again there. The worst hold slack is then +0.124 ns. |
| A start that was never decoded stopped calibrate with an error, which a planted fault cannot count as a catch. | The bench raised an error when done never rose. | A search whose done never rose counts as a whole code range off (64 LSB), so cal_search fails on its figure. With start decoded on the wrong level, calibrate at tt printed three unfinished searches and 64 LSB (`signoff sim signoff/tsense.toml calibrate --corner tt` on a patched copy). |

## 13 Duty-cycled mode

| Failure | Cause | Fix |
|---|---|---|
| The first wake run at ss_cold started from a transient operating point instead of the working state, and its figure measured a power-up. | The wake deck's operating point failed to converge from ngspice's default guess at ss_cold, and ngspice fell back to its transient operating point without an error, printing only "transient op started". | A nodeset of vbp one PMOS gate drive under vdd, and the wake post fails a run whose log holds "transient op started". |
| The co-simulated duty-cycled run counted two clock edges for each rising edge of clk at some corners, and valid rose one clock early. | The digital bridge had two thresholds, so a slow edge went 0, then x, then 1, and ts_cal saw x to 1 as a second edge. | One threshold at vdd/2 in the bridge into ts_cal. The logic bench, which drives ts_cal without a bridge, never saw it. |
| The duty-cycled reading differed from the continuous one by about 0.05 mV at tt before any settling error. | The duty-cycled run uses gmin = 1e-15 S so that its sleep current is the circuit's, and ngspice's default 1 pS across the reverse-biased junctions moves out by about 0.05 mV. | The operating point against which the reading is judged is solved with the same gmin. |
| The 0.1 mV settling band of the wake row sat inside the solver's default tolerance on out (1e-3 relative, 0.3 mV). | Default reltol. | reltol = 1e-4 in the wake deck. |
| In the first whole sign-off run with the power-down switches, the operating points of the loop and restore benches at ss_cold fell back to transient ones, and the loop bench found no crossover. | Under signoff's ngspice settings every gmin and source step ran out of the default 100 Newton iterations at ss_cold. Removing en's buf_2 from the bench, or signoff's skipping of model checks, was each enough to tip it, so the margin was small. The restore bench's nodeset of vbp at vdd − 0.95 V, about 50 mV off the solution at ss_cold, made it fail even with more iterations. | itl1 = 400 for every simulation of the sign-off configuration, and the nodeset removed from the restore bench. The three benches then converged at ss_cold and gave their earlier figures (`signoff sim signoff/tsense.toml loop --corner ss_cold`, and restore, wake and duty likewise). |
| In the same run the calibrate bench's sweep of every code at 0, 35 and 70 °C converged at ss_cold to outputs from 63 to 617 mV that no code gives, with only two fallbacks to a transient operating point. | The temperature was the inner sweep, so each step went from 70 °C back to 0 °C, and the solver landed on a false solution of the reference from the previous point. | Codes were made the inner sweep, which held until MWS was added (section 14), when the sweep of every code at 0 °C fell into false solutions again (out near 308 mV with wb at 0.78 V), and so did separate operating points at 8 of 64 codes. The same netlist with MWS's line moved to the end of the extraction converged, so the solver's node order decides it. The bench now sweeps every code only at 35 °C and reads 0, 35 and 70 °C from a temperature sweep at the trimmed code, as the trim bench does, and both converge at every corner. |
| In the first cut of the bias switches, MK pulled x to vdd while asleep and M4 drew several µA between vbp at vdd and g at vss (design review P1). | s is discharged in sleep, so the kick is armed. | A series PMOS (MKS) that is off while en is low, and x held at vss. Without it the sleep run reads 11,608 nA at tt (the planted fault fault_sleep_short, `signoff sim signoff/tsense.toml sleep --corner tt` on a patched copy). |

The wake from sleep is the power-up kick fired again, so each wake draws about 6 µA for about 20 µs while vbp falls from vdd through M4, about 120 pC of the 180 pC that one 0.2 ms awake window takes at tt. It is documented and not mended: at a 10 Hz sample rate it adds about 1.2 nA to the mean current.

The sleep current with ts_dac and ts_cmp alone, their vbp at vdd and then pushed 0.1 V above it, rose by about 5 % (11.2 to 11.9 pA for the DAC and 0.66 to 0.68 pA for the comparator at tt, `signoff sim signoff/tsense.toml sleep --corner tt`), so their current in sleep is junction leakage: a channel current would fall by orders of magnitude as the gates are pushed off. The bias switches' leakage at ff_hot while en is high is about 2 pA a switch, 0.01 % of the 25 nA unit current.

`make crossings` on the extracted ts_sense ran the wake and sleep benches at the six crossed corners once. Every run ended and met its rows: wake within 0.098 ms (ss_cold) and a sleep current of at most 0.095 nA. The records of that run were not kept in the project.

## 14 Output noise, sampling and supply

| Failure | Cause | Fix |
|---|---|---|
| A 50 mV supply ripple moved out's mean by −2.4 to −3.3 °C at 100 kHz and −3.9 to −5.2 °C at 1 MHz, and the gain from vdd to out at 100 kHz was −7 to −8 dB at every corner (ripple and rejection benches, extracted ts_sense). | The deep n-wells of the core's pockets sat at vdd, so the pocket junctions and Magic's p-well capacitances (60 to 103 fF a net) carried vdd onto n1, n2 and ptat, whose impedance is near 1/gm, and the stack rectified it. Scratch copies showed the pocket junctions and those capacitances to be nearly the whole path, ts_dac's drain junctions none of it. | The deep n-wells go on their own node wb, held from vdd by a diode-connected minimum PMOS (MW), which passes only their leakage. wb's own junction to the substrate (348 fF in the extraction) and the pocket junctions then filter the supply. wb is a port of ts_sense, and ts_pockets' cathodes sit on it. The rejection at 100 kHz became −25.5 to −26.4 dB and the ripple shift −0.20 to −0.23 °C at 1 MHz (the last full sign-off run, with MWS below). |
| With wb held only by MW, the first duty-cycled reading after power-up was off by 0.16 °C at tt and 0.38 °C at ss_cold (duty bench). | MW can only pull wb up, and near its resting point it carries only the wells' leakage. Power-up and every sleep leave wb low (the stack nodes fall and kick it down through the pocket capacitance), so at the next wake wb was still rising at about 0.3 V/ms, and the pocket capacitance carried that into the stack. | A minimum PMOS (MWS) holds wb at vdd while en is low. At the wake the stack kicks wb 0.15 V down or up from vdd, where it then holds within a few mV through the awake window. The first reading became 0.001, 0.0008 and 0.003 °C at tt, ss_cold and ff_hot. MWS leaks 0.07 pA while off at ff_hot, about 1 % of the wells' leakage that MW carries. |
| The duty bench's operating point at ss_cold fell back to a transient one once MWS was added, although the same circuit with MWS's line moved converged. | The margin of this operating point was already small: its dynamic gmin stepping failed before MWS too. | The wake bench's nodeset of vbp in the duty bench's operating deck. |
| The first drawing of wb failed DRC (met3.6). | A metal3 pad of 0.34 µm at the n-tap strip. | A 0.5 µm pad. |
| The loop could not be broken at the buffer's input. | In a unity follower both ends of the loop lie inside ts_buf, so a probe between ptat and the buffer's input sees no loop. | The feedback input's gates sit on an inner node fb, joined to out by a metal tie (RFB, about 1 Ω), and the bench injects across the tie (Middlebrook's double injection). The kit's reported tie resistance leaves out its temperature coefficient, so the post takes the resistance from the lowest frequency of the current injection. |
| The old loop figure (H/(1 − H) from a series source) gave 82.9° at tt, the probe 65.7°. | The closed-loop estimate is not the loop gain. | The probe's return ratio is the figure. |
| With the comparator at its trip, the closed loop peaked at 1.15 near 16 kHz at ss_cold and 35 °C, while the buffer's own loop had 65° of margin and a gain of about 5 there. | A scratch run with the comparator's vbp held through 1 GΩ and 1 µF to vdd brought the peak to 1.01. Holding each gate in turn showed that M6, the second stage's load, is the whole path: with vref at out, y sits near vdd, M6 is in triode, and y's swing reaches vbp through M6's gate-to-channel capacitance. vbp then moves out through the buffer's tail. A cascode on M6 would also sit in triode there. | M6 gets its own bias: a copy of the input stage's mirror at a tenth (M8, nfet W = 2, L = 20) into a diode stack of two pfets (W = 1.5, L = 20) from the comparator's switched supply, so the branch is off with cal_en low. A first cut with one pfet diode gave M6 only 14 nA and moved the offset by 0.19 mV. With the stack M6 carries 24.9 nA as before, the peak is 1.008 to 1.009 at all three corners, the offset, delay and tail headroom are unchanged within 0.03 mV and 1.2 µs, the IP draws 2.5 nA more at tt, and the bias settles within 73 µs of cal_en, inside the clock that ts_cal allows. What remains of the peak is the comparator's input capacitance on out. |
| The noise analysis's own operating point fell back to a transient one, while an `op` of the same deck converged: at tt and ss_cold with the default gmin, and at ff_hot with gmin = 1e-15 S. With vref exactly at out in the searching state it failed at every corner. | The kit's noise model gives every device its own source and drain nodes in a noise analysis, and with the comparator off its inner nodes float. | gmin = 1e-15 S with a 1e11 Ω shunt from every node to ground, which moves the operating point of wb and out, so that .noise understates the output noise (datasheet, section 6), the wake bench's nodeset of vbp, and the searching run with vref 0.2 mV above out, where the comparator's first stage is still linear (gain about 112). A 1e12 Ω shunt was enough until the comparator's load bias and wb were added, after which ss_cold fell back again. The post fails a run whose log holds a transient operating point. |
| On a fallen-back operating point at ff_hot, out carried 10.2 mV rms, 9.1 mV of it the flicker noise of MP3 at 1.9 pA and 2.4 µV across it. | An artefact of the operating point: a converged one gives 155 to 207 µV, within 2× of the hand estimate. A current injected at s reaches out with at most about 1.1·10⁴ V/A, so the channel's thermal noise gives under 2 nV/√Hz at out. | No device is added at s. |
| The acquisition bench's operating point at ss_cold fell back to a transient one at reltol = 1e-4. | As in the wake bench. | The same nodeset of vbp as the wake bench. |

The hand estimate of the output noise takes 2qI for every device with gm = I/(n·UT), n = 1.5 for nfet and 2.25 for pfet (from gm/ID at tt): each pair device adds 2q(nUT)²/I, each feed 2q·I_F·(nUT)²·(Σ 1/I_A − 1/I_B)², the DAC's currents into n1 and g1 likewise, and the buffer 4q(n_p·UT)²·(1/I_ptat + 1/I_out) at its input, through one pole at the buffer's bandwidth (about 133 kHz at tt). At tt it splits in nV/√Hz as buffer 296, A3 139, B3 139, B2 139, B1 110, A2 98, F3 97, A1 62, F1 59, DAC into g1 45, F2 41 and DAC into n1 33. .noise gives 0.71 to 0.76 of it in the last full sign-off run, because ptat's pocket junctions add a second pole that the estimate leaves out. The reference's noise is common to every feed and drops out of ΔVGS to first order.

The extraction holds 60 to 103 fF from each pocket net to wb (Magic's p-well capacitance), and ts_pockets adds the pocket junctions of about 200 fF a net beside it. Some of the two may describe the same junction, so the rejection and ripple figures may count the coupling twice, which errs on the safe side. The deep n-well's junction to the substrate is in the extraction only as capacitance, so its leakage, which MW carries, is not simulated.
