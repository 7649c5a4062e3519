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
| Large M1 and M2 gates (W=16 L=2) made g oscillate. | About 1.3 pF on g moved its pole into the loop's crossover. | W=4 L=1. The matching of the reference current suffers, which the ratiometric core tolerates. |

These were met in scratch runs of the reference through `signoff sim` at tt, ss_cold and ff_hot, with 10 µs and 10 ms supply ramps.
