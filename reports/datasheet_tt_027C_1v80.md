# urchin_vco datasheet at tt_027C_1v80

VPWR 1.8 V, 27 C, process tt, 20 fF on OUT. Made by `urchin datasheet` at commit 452177cf9b01, with ngspice-45 and PDK files of digest 410b8e34b7cbbc7d.

urchin_vco is a five-stage current-starved ring oscillator on sky130A. VCTRL sets the current of every stage and with it the frequency. Every figure here comes from ngspice runs of the schematic netlist.

The full report, with plots, probes, step proofs and the run details of every point, is `datasheet.md` in the build folder of the same run (`build/datasheet/tt_027C_1v80/`).

## Control sweep

VCTRL is stepped from 0.40 V to 1.60 V at VPWR 1.8 V. Frequency is the mean of the last eight periods between rising crossings of OUT at VPWR/2. Bias and supply current are averaged over the same whole periods, and power is the supply current times VPWR. Kvco is read from the fit at the same VCTRL.

| VCTRL (V) | Frequency | Kvco | Bias current | Supply current | Power |
|---|---|---|---|---|---|
| 0.40 | 115.3 kHz | 3.039 MHz/V | 5.855 nA | 3.164 uA | 5.694 uW |
| 0.50 | 1.476 MHz | 36.33 MHz/V | 68.68 nA | 3.58 uA | 6.444 uW |
| 0.60 | 15.91 MHz | 348.8 MHz/V | 661.2 nA | 5.943 uA | 10.7 uW |
| 0.70 | 121.6 MHz | 1.945 GHz/V | 4.747 uA | 21.53 uA | 38.75 uW |
| 0.80 | 454.5 MHz | 4.116 GHz/V | 19.59 uA | 73.98 uA | 133.2 uW |
| 0.90 | 905.8 MHz | 4.284 GHz/V | 47.76 uA | 155.1 uA | 279.2 uW |
| 1.00 | 1.298 GHz | 3.043 GHz/V | 84.93 uA | 239.5 uA | 431.1 uW |
| 1.10 | 1.545 GHz | 1.671 GHz/V | 124.2 uA | 308.9 uA | 556 uW |
| 1.20 | 1.671 GHz | 899 MHz/V | 154.5 uA | 354.6 uA | 638.3 uW |
| 1.30 | 1.741 GHz | 546.9 MHz/V | 173.9 uA | 382.5 uA | 688.5 uW |
| 1.40 | 1.786 GHz | 370.9 MHz/V | 187.2 uA | 401.3 uA | 722.4 uW |
| 1.50 | 1.817 GHz | 268 MHz/V | 197.1 uA | 415 uA | 747 uW |
| 1.60 | 1.84 GHz | 190.2 MHz/V | 204.6 uA | 425.3 uA | 765.6 uW |

13 of 13 points settled.

## Supply sweep

VPWR is stepped from 1.50 V to 2.00 V at VCTRL 0.90 V, with figures measured as in the control sweep.

| VPWR (V) | Frequency | Bias current | Supply current | Power |
|---|---|---|---|---|
| 1.50 | 806.4 MHz | 43.73 uA | 121.8 uA | 182.6 uW |
| 1.60 | 854.1 MHz | 45.57 uA | 134.1 uA | 214.6 uW |
| 1.70 | 885.8 MHz | 46.79 uA | 145 uA | 246.5 uW |
| 1.80 | 905.8 MHz | 47.76 uA | 155.1 uA | 279.2 uW |
| 1.90 | 915.8 MHz | 48.58 uA | 164.7 uA | 312.9 uW |
| 2.00 | 916.7 MHz | 49.31 uA | 173.9 uA | 347.9 uW |

6 of 6 points settled.

## EN to OUT

EN rises in a straight ramp of 50 ps (30 ps between 20% and 80%) with VCTRL at 0.9 V and 20 fF on OUT. Each delay runs from EN's 50% crossing to OUT's, and each transition between 20% and 80% of VPWR.

OUT rests high while EN is low, so its first edge after EN rises is a fall.

| OUT edge | Direction | Delay from EN | Transition |
|---|---|---|---|
| first | fall | 636.1 ps | 37.67 ps |
| second | rise | 1.198 ns | 48.89 ps |

## Fit

Frequency and supply current are each fitted against VCTRL as a PCHIP interpolation of their natural logarithm through the knots. Kvco is the derivative of the fitted frequency.

Knots (V): 0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10, 1.20, 1.30, 1.40, 1.50, 1.60.

No probe became a knot, so every knot is a point of the control sweep.

The committed model is `models/vco_fit__tt_027C_1v80.json`, and this run did not write it.

## Linearity

Both figures refer to the least-squares straight line of frequency against VCTRL over 0.40 V to 1.60 V (13 points).

| Figure | Definition | Value |
|---|---|---|
| R² | coefficient of determination of the least-squares line of frequency against VCTRL over 0.40 V to 1.60 V | 0.9143 |
| Largest deviation | largest deviation of frequency from that line, as a share of the frequency span over 0.40 V to 1.60 V | 18.28% at 1.10 V |
| Slope | slope of that line | 1.93 GHz/V |
| Intercept | frequency of that line at VCTRL 0 V | -914.9 MHz |

## Proof at unseen points

The fit is checked against direct runs at 12 unseen points from 0.45 V to 1.55 V, midway between the sweep points and never knots. The frequency error must stay within 5%. The supply current error is gated over its bound, the larger of 2% and 2 uA, and that ratio must not exceed 1. The 2 uA floor governs below 100 uA, where 2% of the current is less than 2 uA, so the table gives the relative error beside the gated figure.

| VCTRL (V) | Frequency, run | Frequency, fit | Frequency error | Supply current, run | Supply current, fit | Current error | Relative current error | Error over bound | Result |
|---|---|---|---|---|---|---|---|---|---|
| 0.45 | 419.3 kHz | 421.8 kHz | +0.59% | 3.307 uA | 3.283 uA | -24.22 nA | -0.73% | 0.012 | pass |
| 0.55 | 4.975 MHz | 5.012 MHz | +0.75% | 4.213 uA | 4.318 uA | 105.2 nA | +2.50% | 0.053 | pass |
| 0.65 | 47.14 MHz | 47.36 MHz | +0.46% | 10.49 uA | 10.58 uA | 94.88 nA | +0.90% | 0.047 | pass |
| 0.75 | 259.8 MHz | 256.4 MHz | -1.30% | 42.64 uA | 41.61 uA | -1.026 uA | -2.41% | 0.513 | pass |
| 0.85 | 678.6 MHz | 677.3 MHz | -0.19% | 112.7 uA | 112.3 uA | -357.9 nA | -0.32% | 0.159 | pass |
| 0.95 | 1.117 GHz | 1.117 GHz | +0.01% | 198.2 uA | 198.3 uA | 51.13 nA | +0.03% | 0.013 | pass |
| 1.05 | 1.44 GHz | 1.439 GHz | -0.13% | 276.9 uA | 276.9 uA | 10.29 nA | +0.00% | 0.002 | pass |
| 1.15 | 1.618 GHz | 1.617 GHz | -0.05% | 334.7 uA | 334.4 uA | -386.5 nA | -0.12% | 0.058 | pass |
| 1.25 | 1.71 GHz | 1.71 GHz | +0.01% | 370.1 uA | 370.1 uA | 13.6 nA | +0.00% | 0.002 | pass |
| 1.35 | 1.765 GHz | 1.765 GHz | +0.00% | 392.7 uA | 392.8 uA | 19.6 nA | +0.00% | 0.002 | pass |
| 1.45 | 1.803 GHz | 1.803 GHz | +0.00% | 408.7 uA | 408.7 uA | 5.737 nA | +0.00% | 0.001 | pass |
| 1.55 | 1.83 GHz | 1.83 GHz | +0.01% | 420.5 uA | 420.6 uA | 58.78 nA | +0.01% | 0.007 | pass |

The 2 uA floor governs at 0.45, 0.55, 0.65 and 0.75 V. The relative current error exceeds 2% at 0.55 V (+2.50%) and 0.75 V (-2.41%), which pass only because of the floor.

The worst frequency error is -1.30% at 0.75 V, against a limit of 5%. The worst supply current error is 0.513 of its bound at 0.75 V, against a limit of 1.

The proof passed.

The committed model `models/vco_fit__tt_027C_1v80.json` was checked against the same runs. The worst frequency error is -1.30% at 0.75 V, against a limit of 5%. The worst supply current error is 0.513 of its bound at 0.75 V, against a limit of 1. The relative current error exceeds 2% at 0.55 V (+2.50%) and 0.75 V (-2.41%), which pass only because of the floor.

Its proof passed.

## Peer simulation

Frequency and supply current at VCTRL 0.50, 0.90 and 1.50 V are simulated a second time with InSpice, which drives libngspice through its shared-library binding. The circuit is built with InSpice from the same model files and flat netlist, and every point runs in a fresh process at the window and maximum step of its settled run in the control sweep. The waveforms are measured by the same code as the control sweep. A difference is the InSpice figure minus the engine figure, relative to the engine figure. The runs used InSpice 1.6.3.3 with its ngspice-shared simulator (NgSpiceShared) on `/usr/local/lib/libngspice.so.0`, which reported ngspice-45.

| VCTRL (V) | Frequency, engine | Frequency, InSpice | Frequency difference | Supply current, engine | Supply current, InSpice | Current difference |
|---|---|---|---|---|---|---|
| 0.50 | 1.476 MHz | 1.476 MHz | +0.000% | 3.58 uA | 3.58 uA | +0.000% |
| 0.90 | 905.8 MHz | 905.8 MHz | +0.000% | 155.1 uA | 155.1 uA | +0.000% |
| 1.50 | 1.817 GHz | 1.817 GHz | +0.000% | 415 uA | 415 uA | +0.000% |

Each difference must stay within 1%. The largest frequency difference is +0.000% at 0.50 V. The largest supply current difference is +0.000% at 0.50 V.

The peer check passed.

## Reference figures

The reference README's figures are compared, not gated, because the README does not give its own sizing. The project has no layout, so every own figure comes from the schematic netlist, also where the README's figure is post-layout. The README does not define its linearity figure, and R² is the figure placed beside it.

| README figure | Its conditions | Own figure | Own conditions | Own over README |
|---|---|---|---|---|
| 937 MHz | VCTRL 0.9 V, pre-layout | 905.8 MHz | VCTRL 0.9 V, schematic | 0.967 |
| 907 MHz | VCTRL 0.9 V, post-layout | 905.8 MHz | VCTRL 0.9 V, schematic | 0.999 |
| 1.75 GHz | VCTRL 1.6 V, post-layout | 1.84 GHz | VCTRL 1.6 V, schematic | 1.052 |
| 90.28% linearity | post-layout, figure not defined | R² 91.43% | 0.40 V to 1.60 V, schematic | +1.15 points |
| 400 uW | 907 MHz, 50 ohm load | 279.2 uW | VCTRL 0.9 V, 20 fF load | 0.698 |
