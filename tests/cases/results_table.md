| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transfer error, every corner and rail | at most 51.25 | 1.4348 | mV | fast_hot vcm=1.6 | 0.36928 | 1.4348 | met on the schematic |
| Output ripple below a 1 MHz VCC ripple | at least 20 | 22.952 | dB | fast_hot vcm=2.5 | 22.952 | 24.742 | met on the schematic |
| Offset, 3 sigma | at least -1, at most 1 | -1.8028 | mV | tt, 3sigma of 30 samples | -1.8028 | 1.4703 | missed on the schematic (stretch) |
| I_S with OUT held at GND | at least 13 | 14.095 | uA | slow_cold vcm=1.6 | 14.095 | 18.841 | met on the schematic |
| I_S with OUT held at GND | at most 20 | 18.841 | uA | fast_hot vcm=2.5 | 14.095 | 18.841 | met on the schematic |
| \|OUT - 25 x Vsense\| after an overdrive | at most 51.25 | 1.2842 | mV | fast_hot vcm=1.6 | 0.36918 | 1.2842 | met on the schematic |
