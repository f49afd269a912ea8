# Start window of st at 150 mV, 27 C, N0:N1:N2 1:1:1, 2 N fingers per unit

typed by ulvro/window.py (python -m ulvro.window st --plans one_6p72_3p36 --ratio 1:1:1 --fingers 2); each cell is the run's verdict and its swing ratio

## one_6p72_3p36: P0 one finger of 6.72 um, P1 and P2 one of 3.36 um each

| N unit (um) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 20.000 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 21.930 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 24.050 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 26.370 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 28.910 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 31.700 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 34.760 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 38.110 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 41.790 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 45.820 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 50.240 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 55.080 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 60.400 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 66.230 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 72.620 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 76.120 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 77.000 | starts 1.04 | starts 1.02 | starts 1.01 | starts 0.97 | starts 0.86 |
| 77.870 | starts 1.04 | starts 1.02 | starts 1.01 | starts 0.97 | starts 0.87 |
| 79.620 | starts 1.04 | starts 1.02 | starts 1.01 | starts 0.96 | starts 0.88 |
| 87.300 | starts 1.04 | starts 1.02 | starts 1.01 | starts 0.96 | starts 0.90 |
| 95.730 | starts 1.04 | starts 1.02 | starts 1.02 | starts 0.96 | starts 0.91 |
| 104.960 | starts 1.04 | starts 1.02 | starts 1.02 | starts 0.96 | starts 0.92 |
| 115.090 | starts 1.04 | starts 1.02 | starts 1.02 | starts 0.96 | starts 0.93 |
| 126.190 | starts 1.04 | starts 1.01 | starts 1.02 | starts 0.96 | starts 0.94 |
| 138.370 | starts 1.04 | starts 1.01 | starts 1.02 | starts 0.95 | starts 0.94 |
| 140.040 | starts 1.04 | starts 1.01 | starts 1.03 | starts 0.95 | starts 0.94 |
| 140.880 | starts 1.04 | starts 1.01 | starts 1.03 | starts 0.95 | starts 0.94 |
| 141.710 | not run | not run | not run | stuck 0.95 | starts 0.94 |
| 145.050 | not run | not run | not run | stuck 0.00 | starts 0.94 |
| 151.720 | not run | not run | not run | stuck 0.00 | starts 0.95 |
| 166.350 | not run | not run | not run | stuck 0.00 | starts 0.95 |
| 182.400 | not run | not run | not run | stuck 0.00 | starts 0.95 |
| 200.000 | not run | not run | not run | stuck 0.00 | starts 0.96 |

Window 77.000 to 140.880 um (63.880 um wide); stuck below at 76.120, above at 141.710.
Balance at 60 mV, tt (trip point of the drawn stage): 49.85 um.
It lies outside the window 77.000 to 140.880 um: -54.5% to its low edge and +182.6% to its high edge, in percent of the balance.

