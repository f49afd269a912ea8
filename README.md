# MANTLE

MANTLE is a Python library of matched layout primitives for SKY130, built on `klayout.db`. It draws its own low-Vt MOSFET rows with tied dummies and its own guard rings, and it is proved on `ulvro`, a 13-stage ring of classic 6T Schmitt-trigger stages for thermoelectric cold start that must start at 150 mV. At a few thermal voltages every device is in weak inversion and the stage gain depends on how well the N and P networks balance, so the layout keeps both networks interleaved about one centre.

## The classic stage

`st_stage` is the ring's stage. N0 and N1 are in series from `vss` to `out` with their gates on `in`, and N2 feeds the N0-N1 node from `vdd` with its gate on `out`. The P network mirrors it. Every device has L = 0.5 um and the unit counts are N0:N1:N2 = P0:P1:P2 = 2:1:1.

Each network is one row of eight fingers in the order A B C A A C B A (A = N0 or P0, B = N1 or P1, C = N2 or P2), with one tied dummy at each end. Both rows end on their supply diffusion, and a dummy has its gate and both diffusions on that supply. The N row sits in a p+ guard ring at `vss` and the P row in an n+ guard ring, in an n-well at `vdd`.

| device | units | finger | fingers | total width |
|---|---|---|---|---|
| N0 | 2 | 27.5 um | 4 | 110 um |
| N1, N2 | 1 | 27.5 um | 2 | 55 um |
| P0 | 2 | 1.68 um | 4 | 6.72 um |
| P1, P2 | 1 | 1.68 um | 2 | 3.36 um |

These sizes are provisional and are held in `netlists/st/ulvro.sizes.json`, which both the layout generator and the ring's netlist writer read. Every pfet is at least 3.36 um wide, so that one eighth of it is still a legal 0.42 um device.

| port | layer | net |
|---|---|---|
| `in` | met1 column, left | gates of N0, N1, P0, P1 |
| `out` | met1 column, right | N1 and P1 drains, gates of N2 and P2 |
| `vdd` | met1, n+ ring | P row sources, N2 |
| `vss` | met1, p+ ring | N row sources, P2 |

The stage measures 14.050 um by 35.945 um (505.03 um², from `signoff run signoff/ulvro.toml`).

## Repository

| folder | contents |
|---|---|
| `mantle/` | technology and rules, devices, guard rings, wiring, the sizes file reader, the stage's finger order |
| `cells/` | one layout generator per cell |
| `netlists/` | hand-written schematics, and `write_ring.py` with the ring netlist it types out |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table |
| `tests/` | pytest tests |

## Building and checking

    make
    make check

`make` installs the package into `.venv` and builds every layout and netlist of the classic variant into `build/`. `make check` runs the tests, prints `signoff/pending` and runs `signoff run signoff/ulvro.toml -D variant=st` whole.

The project needs `signoff`, which judges DRC, LVS, extraction and the specification table with Magic, netgen, KLayout and ngspice on the sky130A kit. Only SIGNOFF PASS on the last line of its output is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which `make check` prints.
