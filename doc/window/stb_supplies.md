# stb, plan one_6p72_3p36, N unit 26.44 um, 8 N fingers per unit, N0:N1:N2 2:1:1: at each supply

typed by ulvro/window.py (python -m ulvro.window stb --supplies --plans one_6p72_3p36 --unit 26.44 --ratio 2:1:1 --fingers 8 --corners sf,fs); each cell is the run's verdict and its swing ratio

| corner | 150 mV | 130 mV | 110 mV | 90 mV |
|---|---|---|---|---|
| sf | starts 0.93 | starts 0.84 | starts 0.71 | stuck 0.00 |
| fs | starts 0.97 | starts 0.81 | stuck 0.01 | stuck 0.00 |
