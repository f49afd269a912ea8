# Start window of stb at 150 mV, 27 C, N0:N1:N2 2:1:1, 8 N fingers per unit

typed by ulvro/window.py (python -m ulvro.window stb --plans eight_1p68,one_6p72_3p36,four_3p36,one_13p44_6p72 --ratio 2:1:1 --fingers 8); each cell is the run's verdict and its swing ratio

## eight_1p68: P0 four fingers of 1.68 um, P1 and P2 two each

| N unit (um) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 20.000 | not run | not run | not run | starts 1.02 | stuck 0.00 |
| 21.920 | not run | not run | not run | starts 1.02 | stuck 0.00 |
| 24.040 | not run | not run | not run | starts 1.02 | stuck 0.00 |
| 26.360 | not run | not run | not run | starts 1.02 | stuck 0.00 |
| 28.920 | not run | not run | not run | starts 1.01 | stuck 0.00 |
| 31.680 | not run | not run | not run | starts 1.01 | stuck 0.00 |
| 34.760 | not run | not run | not run | starts 1.01 | stuck 0.00 |
| 38.120 | not run | not run | not run | starts 1.01 | stuck 0.00 |
| 41.800 | not run | not run | not run | starts 1.01 | stuck 0.00 |
| 45.800 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 50.240 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 55.080 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 57.720 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 58.360 | starts 1.15 | starts 1.13 | starts 1.08 | starts 1.00 | starts 0.93 |
| 59.040 | starts 1.15 | starts 1.13 | starts 1.08 | starts 1.00 | starts 0.93 |
| 60.400 | starts 1.15 | starts 1.13 | starts 1.08 | starts 1.00 | starts 0.93 |
| 66.240 | starts 1.16 | starts 1.13 | starts 1.08 | starts 0.99 | starts 0.94 |
| 72.600 | starts 1.16 | starts 1.13 | starts 1.09 | starts 0.99 | starts 0.95 |
| 79.640 | starts 1.16 | starts 1.13 | starts 1.09 | starts 0.99 | starts 0.95 |
| 87.320 | starts 1.16 | starts 1.13 | starts 1.10 | starts 0.99 | starts 0.96 |
| 95.720 | starts 1.16 | starts 1.12 | starts 1.10 | starts 0.98 | starts 0.96 |
| 104.960 | starts 1.17 | starts 1.12 | starts 1.10 | starts 0.98 | starts 0.97 |
| 115.080 | starts 1.17 | starts 1.12 | starts 1.11 | starts 0.98 | starts 0.97 |
| 126.200 | starts 1.17 | starts 1.12 | starts 1.11 | starts 0.98 | starts 0.98 |
| 138.360 | starts 1.17 | starts 1.12 | starts 1.11 | starts 0.97 | starts 0.98 |
| 151.720 | starts 1.17 | starts 1.12 | starts 1.11 | starts 0.97 | starts 0.98 |
| 166.360 | starts 1.17 | starts 1.11 | starts 1.12 | starts 0.97 | starts 0.99 |
| 182.400 | starts 1.17 | starts 1.11 | starts 1.12 | starts 0.97 | starts 0.99 |
| 200.000 | starts 1.16 | starts 1.11 | starts 1.13 | starts 0.96 | starts 0.99 |

Window 58.360 to 200.000 um (141.640 um wide); stuck below at 57.720, above at none (end of the sweep).
Balance at 60 mV, tt (trip point of the drawn stage): 190.44 um.
It lies inside the window 58.360 to 200.000 um: +69.4% to its low edge and +5.0% to its high edge, in percent of the balance.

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

## four_3p36: P0 two fingers of 3.36 um, P1 and P2 one each

| N unit (um) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 20.000 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 21.920 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 24.040 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 26.360 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 28.920 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 31.680 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 32.440 | starts 1.14 | starts 1.11 | starts 1.08 | starts 0.99 | starts 0.93 |
| 33.200 | starts 1.14 | starts 1.11 | starts 1.08 | starts 0.98 | starts 0.94 |
| 34.760 | starts 1.14 | starts 1.11 | starts 1.08 | starts 0.98 | starts 0.94 |
| 38.120 | starts 1.15 | starts 1.11 | starts 1.08 | starts 0.98 | starts 0.95 |
| 41.800 | starts 1.15 | starts 1.11 | starts 1.09 | starts 0.98 | starts 0.95 |
| 45.800 | starts 1.15 | starts 1.11 | starts 1.08 | starts 0.98 | starts 0.96 |
| 50.240 | starts 1.16 | starts 1.11 | starts 1.10 | starts 0.98 | starts 0.96 |
| 55.080 | starts 1.16 | starts 1.11 | starts 1.10 | starts 0.97 | starts 0.97 |
| 60.400 | starts 1.16 | starts 1.11 | starts 1.11 | starts 0.97 | starts 0.97 |
| 66.240 | starts 1.16 | starts 1.11 | starts 1.09 | starts 0.97 | starts 0.98 |
| 72.600 | starts 1.16 | starts 1.11 | starts 1.10 | starts 0.97 | starts 0.98 |
| 79.640 | starts 1.16 | starts 1.11 | starts 1.11 | starts 0.96 | starts 0.98 |
| 87.320 | starts 1.17 | starts 1.11 | starts 1.12 | starts 0.96 | starts 0.99 |
| 95.720 | starts 1.16 | starts 1.11 | starts 1.12 | starts 0.96 | starts 0.99 |
| 104.960 | starts 1.17 | starts 1.10 | starts 1.11 | starts 0.96 | starts 0.99 |
| 115.080 | starts 1.17 | starts 1.10 | starts 1.13 | starts 0.95 | starts 1.00 |
| 126.200 | starts 1.17 | starts 1.10 | starts 1.13 | starts 0.95 | starts 1.00 |
| 138.360 | starts 1.16 | starts 1.10 | starts 1.14 | starts 0.95 | starts 1.00 |
| 151.720 | starts 1.16 | starts 1.10 | starts 1.14 | starts 0.94 | starts 1.01 |
| 166.360 | starts 1.16 | starts 1.09 | starts 1.14 | starts 0.94 | starts 1.01 |
| 182.400 | starts 1.16 | starts 1.09 | starts 1.14 | starts 0.94 | starts 1.02 |
| 200.000 | starts 1.16 | starts 1.09 | starts 1.13 | starts 0.94 | starts 1.02 |

Window 32.440 to 200.000 um (167.560 um wide); stuck below at 31.680, above at none (end of the sweep).
Balance at 60 mV, tt (trip point of the drawn stage): 120.41 um.
It lies inside the window 32.440 to 200.000 um: +73.1% to its low edge and +66.1% to its high edge, in percent of the balance.

## one_13p44_6p72: P0 one finger of 13.44 um, P1 and P2 one of 6.72 um each

| N unit (um) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 20.000 | not run | not run | not run | starts 0.95 | stuck 0.00 |
| 21.920 | not run | not run | not run | starts 0.95 | stuck 0.00 |
| 22.440 | starts 1.14 | starts 1.10 | starts 1.08 | starts 0.95 | starts 0.96 |
| 22.960 | starts 1.14 | starts 1.10 | starts 1.09 | starts 0.95 | starts 0.96 |
| 24.040 | starts 1.15 | starts 1.10 | starts 1.09 | starts 0.95 | starts 0.96 |
| 26.360 | starts 1.15 | starts 1.10 | starts 1.10 | starts 0.95 | starts 0.97 |
| 28.920 | starts 1.16 | starts 1.10 | starts 1.10 | starts 0.95 | starts 0.97 |
| 31.680 | starts 1.16 | starts 1.11 | starts 1.10 | starts 0.95 | starts 0.98 |
| 34.760 | starts 1.16 | starts 1.11 | starts 1.10 | starts 0.95 | starts 0.98 |
| 38.120 | starts 1.17 | starts 1.11 | starts 1.11 | starts 0.95 | starts 0.98 |
| 41.800 | starts 1.17 | starts 1.11 | starts 1.11 | starts 0.94 | starts 0.99 |
| 45.800 | starts 1.17 | starts 1.11 | starts 1.12 | starts 0.94 | starts 0.99 |
| 50.240 | starts 1.18 | starts 1.11 | starts 1.12 | starts 0.94 | starts 0.99 |
| 55.080 | starts 1.18 | starts 1.11 | starts 1.10 | starts 0.94 | starts 1.00 |
| 60.400 | starts 1.18 | starts 1.11 | starts 1.13 | starts 0.93 | starts 1.00 |
| 66.240 | starts 1.18 | starts 1.11 | starts 1.12 | starts 0.93 | starts 1.00 |
| 72.600 | starts 1.18 | starts 1.11 | starts 1.13 | starts 0.93 | starts 1.00 |
| 79.640 | starts 1.18 | starts 1.10 | starts 1.14 | starts 0.93 | starts 1.01 |
| 87.320 | starts 1.18 | starts 1.10 | starts 1.14 | starts 0.92 | starts 1.01 |
| 95.720 | starts 1.18 | starts 1.10 | starts 1.14 | starts 0.92 | starts 1.01 |
| 104.960 | starts 1.18 | starts 1.10 | starts 1.12 | starts 0.92 | starts 1.02 |
| 115.080 | starts 1.18 | starts 1.10 | starts 1.15 | starts 0.92 | starts 1.02 |
| 126.200 | starts 1.18 | starts 1.09 | starts 1.15 | starts 0.91 | starts 1.02 |
| 138.360 | starts 1.18 | starts 1.09 | starts 1.15 | starts 0.91 | starts 1.03 |
| 151.720 | starts 1.18 | starts 1.09 | starts 1.16 | starts 0.91 | starts 1.03 |
| 166.360 | starts 1.18 | starts 1.08 | starts 1.16 | starts 0.91 | starts 1.04 |
| 182.400 | starts 1.17 | starts 1.08 | starts 1.16 | starts 0.90 | starts 1.04 |
| 200.000 | starts 1.17 | starts 1.08 | starts 1.16 | starts 0.90 | starts 1.05 |

Window 22.440 to 200.000 um (177.560 um wide); stuck below at 21.920, above at none (end of the sweep).
Balance at 60 mV, tt (trip point of the drawn stage): 79.35 um.
It lies inside the window 22.440 to 200.000 um: +71.7% to its low edge and +152.1% to its high edge, in percent of the balance.

