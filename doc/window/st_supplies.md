# st, plan one_6p72_3p36, N unit 108.1 um, 4 N fingers per unit, N0:N1:N2 1:1:1: at each supply

typed by ulvro/window.py (python -m ulvro.window st --supplies --plans one_6p72_3p36 --unit 108.1 --ratio 1:1:1 --fingers 4 --corners sf,fs); each cell is the run's verdict and its swing ratio

| corner | 150 mV | 130 mV | 110 mV | 90 mV |
|---|---|---|---|---|
| sf | starts 0.96 | stuck 0.00 | stuck 0.00 | stuck 0.00 |
| fs | starts 0.93 | stuck 0.00 | stuck 0.00 | stuck 0.00 |
