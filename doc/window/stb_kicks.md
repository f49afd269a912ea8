# stb, plan one_6p72_3p36, N unit 26.44 um, 8 N fingers per unit, N0:N1:N2 2:1:1: at 150 mV with the kick on o1, on o7 and of the other sign

typed by ulvro/window.py (python -m ulvro.window stb --kicks --plans one_6p72_3p36 --unit 26.44 --ratio 2:1:1 --fingers 8 --corners sf,fs); each cell is the run's verdict and its swing ratio

| corner | +100 pA into o1 | +100 pA into o7 | -100 pA into o1 |
|---|---|---|---|
| sf | starts 0.93 | starts 0.93 | starts 0.93 |
| fs | starts 0.97 | starts 0.97 | starts 0.97 |
