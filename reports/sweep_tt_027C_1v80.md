# Control sweep at tt_027C_1v80

VPWR 1.8 V, 27 C, process tt, 20 fF on OUT. Made by `urchin datasheet --jobs 6 --no-cache` at commit 4448b0b68b59, with ngspice-45 and PDK files of digest 410b8e34b7cbbc7d.

| VCTRL (V) | Frequency | Bias current | Supply current | Power | Periods | Window | Max step | Band |
|---|---|---|---|---|---|---|---|---|
| 0.40 | 115.3 kHz | 5.855 nA | 3.164 uA | 5.694 uW | 8 | 180.1 us | 6.325 ns | -11 |
| 0.50 | 1.476 MHz | 68.68 nA | 3.58 uA | 6.444 uW | 8 | 15.35 us | 316.2 ps | -13 |
| 0.60 | 15.91 MHz | 661.2 nA | 5.943 uA | 10.7 uW | 8 | 1.595 us | 126.5 ps | -15 |
| 0.70 | 121.6 MHz | 4.747 uA | 21.53 uA | 38.75 uW | 8 | 222.2 ns | 40 ps | -16 |
| 0.80 | 454.5 MHz | 19.59 uA | 73.98 uA | 133.2 uW | 8 | 53.89 ns | 4 ps | -18 |
| 0.90 | 905.8 MHz | 47.76 uA | 155.1 uA | 279.2 uW | 8 | 22.15 ns | 4 ps | -18 |
| 1.00 | 1.298 GHz | 84.93 uA | 239.5 uA | 431.1 uW | 8 | 12.48 ns | 1.265 ps | -19 |
| 1.10 | 1.545 GHz | 124.2 uA | 308.9 uA | 556 uW | 8 | 17.12 ns | 1.265 ps | -19 |
| 1.20 | 1.671 GHz | 154.5 uA | 354.6 uA | 638.3 uW | 8 | 13.79 ns | 1.265 ps | -19 |
| 1.30 | 1.741 GHz | 173.9 uA | 382.5 uA | 688.5 uW | 8 | 12.27 ns | 400 fs | -20 |
| 1.40 | 1.786 GHz | 187.2 uA | 401.3 uA | 722.4 uW | 8 | 11.4 ns | 400 fs | -20 |
| 1.50 | 1.817 GHz | 197.1 uA | 415 uA | 747 uW | 8 | 10.84 ns | 400 fs | -20 |
| 1.60 | 1.84 GHz | 204.6 uA | 425.3 uA | 765.6 uW | 8 | 10.45 ns | 400 fs | -20 |

13 of 13 points settled.

Peak resident memory of the workers was 89 MB to 93 MB over 13 simulated points.

Frequency is the mean of the last eight periods between rising crossings of OUT at VPWR/2. Currents are averaged over the same whole periods. A point is settled when the mean of its last four periods differs from the four before by less than 0.5% and OUT swings over 90% of VPWR.

Each band was proved at the coarsest step any of its points used, by running the band's fastest point at that step and at half of it. When a proof failed, the points at that step were run again at half of it and the band was proved again. Each proof has its own row.

| Band | VCTRL (V) | Step proved | Frequency change on halving | Result |
|---|---|---|---|---|
| -20 | 1.60 | 400 fs | 0.0028% | within 0.2% |
| -19 | 1.20 | 1.265 ps | 0.0055% | within 0.2% |
| -18 | 0.90 | 4 ps | 0.0135% | within 0.2% |
| -16 | 0.70 | 40 ps | 0.1419% | within 0.2% |
| -15 | 0.60 | 126.5 ps | 0.0485% | within 0.2% |
| -13 | 0.50 | 632.5 ps | 0.2315% | halving the step moves frequency by 0.231%, over 0.2% |
| -11 | 0.40 | 12.65 ns | 0.3684% | halving the step moves frequency by 0.368%, over 0.2% |
| -13 | 0.50 | 316.2 ps | 0.0275% | within 0.2% |
| -11 | 0.40 | 6.325 ns | 0.1441% | within 0.2% |
