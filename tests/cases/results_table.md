| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transfer error, every corner and rail | at most 51.25 | 1.4348 | mV | fast_hot vcm=1.6 | 0.36928 | 1.4348 | met on the schematic |
| Output ripple below a 1 MHz VCC ripple | at least 20 | 22.952 | dB | fast_hot vcm=2.5 | 22.952 | 24.742 | met on the schematic |
| Offset, 3 sigma | at least -1, at most 1 | -1.8028 | mV | tt, 3sigma of 30 samples | -1.8028 | 1.4703 | missed on the schematic (stretch) |
