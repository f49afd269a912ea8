# Start window of stb at 150 mV, 27 C, N0:N1:N2 2:1:1, 8 N fingers per unit

typed by ulvro/window.py (python -m ulvro.window stb --plans one_6p72_3p36 --ratio 2:1:1 --fingers 8); each cell is the run's verdict and its swing ratio

## one_6p72_3p36: P0 one finger of 6.72 um, P1 and P2 one of 3.36 um each

| N unit (um) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 20.000 | starts 1.14 | starts 1.08 | starts 1.06 | starts 0.93 | starts 0.95 |
| 21.920 | starts 1.14 | starts 1.08 | starts 1.08 | starts 0.93 | starts 0.96 |
| 24.040 | starts 1.14 | starts 1.09 | starts 1.09 | starts 0.93 | starts 0.96 |
| 26.360 | starts 1.15 | starts 1.09 | starts 1.09 | starts 0.93 | starts 0.97 |
| 28.920 | starts 1.15 | starts 1.09 | starts 1.09 | starts 0.93 | starts 0.97 |
| 31.680 | starts 1.16 | starts 1.09 | starts 1.10 | starts 0.93 | starts 0.98 |
| 34.760 | starts 1.16 | starts 1.09 | starts 1.10 | starts 0.93 | starts 0.98 |
| 38.120 | starts 1.16 | starts 1.09 | starts 1.11 | starts 0.92 | starts 0.99 |
| 41.800 | starts 1.17 | starts 1.09 | starts 1.11 | starts 0.92 | starts 0.99 |
| 45.800 | starts 1.17 | starts 1.09 | starts 1.11 | starts 0.92 | starts 0.99 |
| 50.240 | starts 1.17 | starts 1.09 | starts 1.11 | starts 0.92 | starts 1.00 |
| 55.080 | starts 1.17 | starts 1.09 | starts 1.12 | starts 0.91 | starts 1.00 |
| 60.400 | starts 1.17 | starts 1.09 | starts 1.12 | starts 0.91 | starts 1.00 |
| 66.240 | starts 1.17 | starts 1.09 | starts 1.13 | starts 0.91 | starts 1.00 |
| 72.600 | starts 1.17 | starts 1.09 | starts 1.13 | starts 0.91 | starts 1.01 |
| 79.640 | starts 1.17 | starts 1.09 | starts 1.13 | starts 0.90 | starts 1.01 |
| 87.320 | starts 1.17 | starts 1.09 | starts 1.14 | starts 0.90 | starts 1.01 |
| 95.720 | starts 1.17 | starts 1.08 | starts 1.14 | starts 0.90 | starts 1.01 |
| 104.960 | starts 1.17 | starts 1.08 | starts 1.14 | starts 0.90 | starts 1.01 |
| 115.080 | starts 1.17 | starts 1.08 | starts 1.14 | starts 0.89 | starts 1.01 |
| 126.200 | starts 1.17 | starts 1.08 | starts 1.15 | starts 0.89 | starts 1.02 |
| 138.360 | starts 1.16 | starts 1.07 | starts 1.15 | starts 0.89 | starts 1.02 |
| 151.720 | starts 1.16 | starts 1.07 | starts 1.15 | starts 0.89 | starts 1.02 |
| 166.360 | starts 1.16 | starts 1.07 | starts 1.16 | starts 0.89 | starts 1.03 |
| 182.400 | starts 1.16 | starts 1.06 | starts 1.16 | starts 0.88 | starts 1.04 |
| 200.000 | starts 1.15 | starts 1.06 | starts 1.16 | starts 0.88 | starts 1.04 |

Window 20.000 to 200.000 um (180.000 um wide); stuck below at none (end of the sweep), above at none (end of the sweep).
Balance at 60 mV, tt (trip point of the drawn stage): 26.44 um.
It lies inside the window 20.000 to 200.000 um: +24.4% to its low edge and +656.5% to its high edge, in percent of the balance.

