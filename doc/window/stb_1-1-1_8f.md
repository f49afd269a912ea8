# Start window of stb at 150 mV, 27 C, N0:N1:N2 1:1:1, 8 N fingers per unit

typed by ulvro/window.py (python -m ulvro.window stb --plans one_6p72_3p36 --ratio 1:1:1 --fingers 8); each cell is the run's verdict and its swing ratio

## one_6p72_3p36: P0 one finger of 6.72 um, P1 and P2 one of 3.36 um each

| N unit (um) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 20.000 | starts 1.18 | starts 1.14 | starts 1.08 | starts 0.99 | starts 0.93 |
| 21.920 | starts 1.18 | starts 1.15 | starts 1.09 | starts 0.99 | starts 0.94 |
| 24.040 | starts 1.19 | starts 1.15 | starts 1.11 | starts 0.99 | starts 0.95 |
| 26.360 | starts 1.20 | starts 1.15 | starts 1.08 | starts 0.99 | starts 0.96 |
| 28.920 | starts 1.20 | starts 1.15 | starts 1.12 | starts 0.98 | starts 0.97 |
| 31.680 | starts 1.21 | starts 1.16 | starts 1.12 | starts 0.98 | starts 0.97 |
| 34.760 | starts 1.21 | starts 1.16 | starts 1.10 | starts 0.98 | starts 0.98 |
| 38.120 | starts 1.22 | starts 1.16 | starts 1.14 | starts 0.98 | starts 0.98 |
| 41.800 | starts 1.22 | starts 1.16 | starts 1.14 | starts 0.98 | starts 0.99 |
| 45.800 | starts 1.22 | starts 1.16 | starts 1.15 | starts 0.97 | starts 0.99 |
| 50.240 | starts 1.23 | starts 1.16 | starts 1.15 | starts 0.97 | starts 1.00 |
| 55.080 | starts 1.23 | starts 1.16 | starts 1.16 | starts 0.96 | starts 1.00 |
| 60.400 | starts 1.23 | starts 1.16 | starts 1.16 | starts 0.96 | starts 1.00 |
| 66.240 | starts 1.23 | starts 1.16 | starts 1.17 | starts 0.96 | starts 1.01 |
| 72.600 | starts 1.23 | starts 1.15 | starts 1.17 | starts 0.95 | starts 1.01 |
| 79.640 | starts 1.23 | starts 1.15 | starts 1.18 | starts 0.95 | starts 1.01 |
| 87.320 | starts 1.24 | starts 1.15 | starts 1.18 | starts 0.95 | starts 1.02 |
| 95.720 | starts 1.23 | starts 1.14 | starts 1.18 | starts 0.94 | starts 1.02 |
| 104.960 | starts 1.23 | starts 1.14 | starts 1.19 | starts 0.94 | starts 1.02 |
| 115.080 | starts 1.23 | starts 1.14 | starts 1.20 | starts 0.94 | starts 1.02 |
| 126.200 | starts 1.23 | starts 1.13 | starts 1.20 | starts 0.93 | starts 1.02 |
| 138.360 | starts 1.23 | starts 1.13 | starts 1.20 | starts 0.93 | starts 1.03 |
| 151.720 | starts 1.23 | starts 1.13 | starts 1.19 | starts 0.93 | starts 1.03 |
| 166.360 | starts 1.23 | starts 1.12 | starts 1.21 | starts 0.92 | starts 1.04 |
| 182.400 | starts 1.22 | starts 1.12 | starts 1.21 | starts 0.92 | starts 1.04 |
| 200.000 | starts 1.22 | starts 1.12 | starts 1.21 | starts 0.92 | starts 1.05 |

Window 20.000 to 200.000 um (180.000 um wide); stuck below at none (end of the sweep), above at none (end of the sweep).
Balance at 60 mV, tt (trip point of the drawn stage): 54.96 um.
It lies inside the window 20.000 to 200.000 um: +63.6% to its low edge and +263.9% to its high edge, in percent of the balance.

