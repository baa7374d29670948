| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMRR at 50 Hz, worst sample | at least 76 | 88 | dB | ss_hot sample 1 | 88 | 120 | met |
| Gain at the 40 dB setting, 50 Hz | at least 39, at most 41 | 39.3 | dB | ff_hot | 39.3 | 40.6 | met |
| Output offset from VREF at 40 dB, worst sample | at most 0.25 | 0.21 | V | tt sample 2 | 0.02 | 0.21 | met |
| Lowest -3 dB bandwidth over the gain settings | at least 250 | 5100 | Hz | ss_hot | 5100 | 5800 | met |
| Input-referred noise, 0.5 to 150 Hz, rms | at most 5 | 4.8 | uV | ss_hot | 4.4 | 4.8 | met |
| Whole circuit in transient, worst gain error | at most 1 | 0.16 | dB | ff_hot | 0.05 | 0.16 | met |
| Model against transistors, 40 dB gain at 50 Hz | at most 0.25 | 0.12 | dB | ss_hot | 0.08 | 0.12 | met |
| Self-checking gain decoder bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| PSRR at 50 Hz, 40 dB, referred to the input | no limit | 90.2 | dB | tt | 87.6 | 92.1 | measured (stretch) |
| Shift of OUT from VREF with the supply | no limit | -1.5 | mV | tt | -3 | 0.5 | measured (stretch) |
| Transistors of the model's sample deck, CMRR at 50 Hz on the same samples | no limit | 97 | dB | tt sample 1 | 92.5 | 97 | measured (stretch) |
