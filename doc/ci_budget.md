# CI budget

CI must finish `.ci/run` within 60 minutes on 8 cores and on 2, and spend at most 110 core-minutes in
all. We time it on a clean clone, once on all 8 cores of the development machine and once under
`taskset -c 0,1`, with an empty HOME. The apt and pip steps found their packages already installed in
both runs, so a fresh machine adds its download time to the first line.

## Whole run

| Run | Wall time | CPU time (user + sys) |
|---|---|---|
| 8 cores, clean clone of the first elv_bkfa release | 1 min 31 s | 4.0 core-minutes |
| 2 cores (`taskset -c 0,1`), same commit | 2 min 15 s | 4.1 core-minutes |

## Items

Wall times from the same two runs. The signoff checks run in parallel with each other, so their
times overlap and do not add up to the whole.

| Item | 8 cores | 2 cores | Notes |
|---|---|---|---|
| compile (geom, model, cells) | 8 s | 13 s | 0.35 core-minutes |
| cell views, `elv_cells` for elv_bkfa | under 0.01 s | under 0.01 s | budget 5 s for the library |
| ctest, 18 tests | 1.9 s | 2.0 s | `elv_model check 8` alone takes 0.01 s |
| pytest, 35 tests | 4.6 s | 4.6 s | |
| signoff drc | 5 s | 34 s | |
| signoff lvs, pex, lef, original, rebuilt | 1 s or less each | 1 s or less each | |
| signoff logic | 6 s | 40 s | elv_bkfa at tt and ss |
| signoff spec | 24 s | 35 s | bkfa bench at tt and ss, model bench |
| signoff faults | 46 s | 68 s | two planted faults, each a copy built and simulated |

Characterisation, the mul4 bench and the routed block are not built yet. Their budgets (2
core-minutes a cell and corner, 30 core-minutes for mul4 at both corners) stand in the architecture
until their first measured run is written here.
