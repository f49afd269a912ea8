# Start window of st at 150 mV, 27 C, N0:N1:N2 2:1:1, 2 N fingers per unit

typed by ulvro/window.py (python -m ulvro.window st --plans eight_1p68,one_6p72_3p36,four_3p36,one_13p44_6p72 --ratio 2:1:1 --fingers 2); each cell is the run's verdict and its swing ratio

## eight_1p68: P0 four fingers of 1.68 um, P1 and P2 two each

| N unit (um) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 20.000 | not run | not run | not run | starts 1.01 | stuck 0.00 |
| 21.930 | not run | not run | not run | starts 1.01 | stuck 0.00 |
| 24.050 | not run | not run | not run | starts 1.01 | stuck 0.00 |
| 26.370 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 28.910 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 31.700 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 34.760 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 38.110 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 41.790 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 45.820 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 50.240 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 55.080 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 60.400 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 66.230 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 72.620 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 79.620 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 87.300 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 95.730 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 104.960 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 115.090 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 126.190 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 138.370 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 151.720 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 166.350 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 182.400 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 200.000 | not run | not run | not run | stuck 0.00 | stuck 0.00 |

No window from 20 to 200 um.
Balance at 60 mV, tt (trip point of the drawn stage): 189.43 um.

## one_6p72_3p36: P0 one finger of 6.72 um, P1 and P2 one of 3.36 um each

| N unit (um) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 20.000 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 21.930 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 24.050 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 26.370 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 28.910 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 31.700 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 34.760 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 38.110 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 41.790 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 45.820 | not run | not run | not run | starts 0.96 | stuck 0.00 |
| 50.240 | not run | not run | not run | starts 0.96 | stuck 0.00 |
| 52.660 | not run | not run | not run | starts 0.96 | stuck 0.00 |
| 53.870 | not run | not run | not run | starts 0.96 | stuck 0.00 |
| 54.470 | not run | not run | not run | starts 0.96 | stuck 0.00 |
| 55.080 | starts 1.02 | starts 1.01 | starts 1.00 | starts 0.96 | starts 0.83 |
| 60.400 | starts 1.02 | starts 1.01 | starts 1.01 | starts 0.96 | starts 0.88 |
| 63.320 | starts 1.02 | starts 1.01 | starts 1.01 | starts 0.96 | starts 0.89 |
| 64.050 | starts 1.02 | starts 1.01 | starts 1.01 | starts 0.96 | starts 0.89 |
| 64.780 | not run | not run | not run | stuck 0.07 | starts 0.90 |
| 66.230 | not run | not run | not run | stuck 0.00 | starts 0.90 |
| 72.620 | not run | not run | not run | stuck 0.00 | starts 0.92 |
| 79.620 | not run | not run | not run | stuck 0.00 | starts 0.93 |
| 87.300 | not run | not run | not run | stuck 0.00 | starts 0.93 |
| 95.730 | not run | not run | not run | stuck 0.00 | starts 0.94 |
| 104.960 | not run | not run | not run | stuck 0.00 | starts 0.94 |
| 115.090 | not run | not run | not run | stuck 0.00 | starts 0.95 |
| 126.190 | not run | not run | not run | stuck 0.00 | starts 0.95 |
| 138.370 | not run | not run | not run | stuck 0.00 | starts 0.96 |
| 151.720 | not run | not run | not run | stuck 0.00 | starts 0.96 |
| 166.350 | not run | not run | not run | stuck 0.00 | starts 0.96 |
| 182.400 | not run | not run | not run | stuck 0.00 | starts 0.96 |
| 200.000 | not run | not run | not run | stuck 0.00 | starts 0.97 |

Window 55.080 to 64.050 um (8.970 um wide); stuck below at 54.470, above at 64.780.
Balance at 60 mV, tt (trip point of the drawn stage): 26.50 um.
It lies outside the window 55.080 to 64.050 um: -107.8% to its low edge and +141.7% to its high edge, in percent of the balance.

## four_3p36: P0 two fingers of 3.36 um, P1 and P2 one each

| N unit (um) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 20.000 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 21.930 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 24.050 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 26.370 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 28.910 | not run | not run | not run | starts 1.00 | stuck 0.00 |
| 31.700 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 34.760 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 38.110 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 41.790 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 45.820 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 50.240 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 55.080 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 60.400 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 66.230 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 72.620 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 79.620 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 87.300 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 95.730 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 104.960 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 115.090 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 120.640 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 123.410 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 124.800 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 125.500 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 126.190 | starts 1.03 | starts 1.02 | starts 1.01 | starts 0.97 | starts 0.90 |
| 132.280 | starts 1.03 | starts 1.02 | starts 1.02 | starts 0.97 | starts 0.91 |
| 135.320 | starts 1.03 | starts 1.02 | starts 1.02 | starts 0.97 | starts 0.91 |
| 136.080 | starts 1.03 | starts 1.02 | starts 1.02 | starts 0.97 | starts 0.91 |
| 136.840 | not run | not run | not run | stuck 0.97 | starts 0.92 |
| 138.370 | not run | not run | not run | stuck 0.00 | starts 0.92 |
| 151.720 | not run | not run | not run | stuck 0.00 | starts 0.93 |
| 166.350 | not run | not run | not run | stuck 0.00 | starts 0.93 |
| 182.400 | not run | not run | not run | stuck 0.00 | starts 0.94 |
| 200.000 | not run | not run | not run | stuck 0.00 | starts 0.95 |

Window 126.190 to 136.080 um (9.890 um wide); stuck below at 125.500, above at 136.840.
Balance at 60 mV, tt (trip point of the drawn stage): 118.96 um.
It lies outside the window 126.190 to 136.080 um: -6.1% to its low edge and +14.4% to its high edge, in percent of the balance.

## one_13p44_6p72: P0 one finger of 13.44 um, P1 and P2 one of 6.72 um each

| N unit (um) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 20.000 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 21.930 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 24.050 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 26.370 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 28.910 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 31.700 | not run | not run | not run | starts 0.99 | stuck 0.00 |
| 34.760 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 38.110 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 41.790 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 45.820 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 50.240 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 55.080 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 60.400 | not run | not run | not run | starts 0.98 | stuck 0.00 |
| 66.230 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 72.620 | not run | not run | not run | starts 0.97 | stuck 0.00 |
| 79.620 | not run | not run | not run | stuck 0.04 | stuck 0.00 |
| 87.300 | not run | not run | not run | stuck 0.00 | stuck 0.00 |
| 95.730 | not run | not run | not run | stuck 0.00 | starts 0.94 |
| 104.960 | not run | not run | not run | stuck 0.00 | starts 0.95 |
| 115.090 | not run | not run | not run | stuck 0.00 | starts 0.95 |
| 126.190 | not run | not run | not run | stuck 0.00 | starts 0.96 |
| 138.370 | not run | not run | not run | stuck 0.00 | starts 0.96 |
| 151.720 | not run | not run | not run | stuck 0.00 | starts 0.96 |
| 166.350 | not run | not run | not run | stuck 0.00 | starts 0.97 |
| 182.400 | not run | not run | not run | stuck 0.00 | starts 0.97 |
| 200.000 | not run | not run | not run | stuck 0.00 | starts 0.97 |

No window from 20 to 200 um.
Balance at 60 mV, tt (trip point of the drawn stage): 75.78 um.

