# TS1 Core and Trim DAC Model

## 1 Equations

ts_sense_model.va models the sensing core with its trim DAC, and the output buffer as a gain and an offset. Pair 1 follows the ratio of A1's current to B1's, and the drain factor of A1 is solved on the model's own V(n1) by fixed-point iteration:

    V(n1)   = eta(T) UT [ln(K1 (3I + F + D) / (I + F - x)) - ln d],   d = 1 - exp(-V(n1)/UT)
    V(ptat) = V(n1) + eta(T) UT ln(N2 N3) + Vos + c (T - T0)^2
    V(out)  = bgain V(ptat) + boffset

x is the DAC current into n1, F times the unit count of the bits set (plus the half unit while cal_en is low) over 63.5. A1 carries every feed and the whole DAC head, so only B1's current moves with the code. The trim inputs and cal_en are read against vdd/2 through a tanh of 10 mV width. vbp is driven at vdd − vsg(T), so that a transistor-level ts_buf can be biased from the model. The model is continuous-time only and uses no event function.

## 2 Parameters

The table lists the parameters and where the model bench takes them. Every one comes from the transistor runs of the same corner.

| Parameter | Meaning | Source |
|---|---|---|
| eta, eta_tc | slope factor at T0 = 308.15 K and its relative change per kelvin | V(n1) against a current injected from n1 into g1 at code 40, at 0, 17.5, 35, 52.5 and 70 C |
| k1 | pair 1 factor | the same fit, with A1's current from the feeds and the DAC head |
| iunit, iunit_tc | feed current at T0 and its drift against the DAC | B1's current from that fit, less the DAC's current into g1 |
| ifs, idump | switched full scale (63.5 units) and fixed units into n1 | DAC currents into g1 and n1 at code 40, cal_en low, where 23 units go to g1 |
| w0 to w5, whalf | unit counts of each bit and of the half unit | binary, 0.5 (drawn per sample in the mismatch sweep) |
| n23, vos, curv | pairs 2 and 3, offset not proportional to T, curvature | V(ptat) − V(n1) of the model at code 40 over the five temperatures |
| vsg0, vsg1, vsg2 | vdd − vbp, quadratic in T | the same block run |
| bgain, boffset | buffer gain and offset | the model driving ts_buf on transistors, over every code at 0, 35 and 70 C |

## 3 Checks

The model bench (benches/model.py) compares the model driving the transistor-level ts_buf with the whole circuit on transistors, both read at out. agree_c is taken at the best code of the circuit at 0, 35 and 70 C, and agree_codes_c at codes 0, 40 and 63. It also checks that the compiled model reproduces the equations of tsense/model_fit.py within 1 µV at every code and temperature.

## 4 Long sweeps

`make model-mismatch` and `make model-linearity` run the model in ngspice, on parameters fitted by the model bench at each corner, outside CI. The mismatch sweep draws every threshold shift from the combined models' AVT (the architecture, section 4) on the device areas of the schematics. Shifts of the core pairs add to vos. PMOS mirror currents move by gm/ID times their shift, with gm/ID of a unit copy measured by the model bench at the same corner. The buffer offset counts its pair and its self-cascode load with unit gain, and the comparator offset sigma is taken from the cmp bench's 30-sample run at typical.
