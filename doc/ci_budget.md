# CI budget

CI must finish `.ci/run` within 60 minutes on 8 cores and on 2, and spend at most 110 core-minutes in
all. We time it on a clean clone, once on all 8 cores of the development machine and once under
`taskset -c 0,1`, with an empty HOME and a copy of shared/ beside the clone. The Debian and Python
packages were already installed in both runs, so a fresh machine adds its download time to the first
line.

## Whole run

Both runs are of commit da6592c, which signs off elv_bkfa at tt, ss and sf_cold and runs the bkfa,
bkfa_energy, bypass and model benches at the three corners.

| Run | Wall time | CPU time (user + sys) |
|---|---|---|
| 8 cores | 4 min 16 s | 14.4 core-minutes |
| 2 cores (`taskset -c 0,1`) | 7 min 10 s | 13.0 core-minutes |

## Items

The signoff checks run in parallel with each other, so their times overlap and do not add up to the
whole.

| Item | 8 cores | 2 cores | Notes |
|---|---|---|---|
| compile (geom, model, cells) | 11 s | 17 s | 0.5 core-minutes, a clean build timed apart from CI on commit 41a7764 |
| cell views, `elv_cells` for elv_bkfa | under 0.01 s | under 0.01 s | budget 5 s for the library |
| ctest, 36 tests | 4.0 s | 7.1 s | `elv_model census 8` and `check 8` take well under a second |
| pytest, 491 tests | 52.9 s | 61.6 s | tests/test_bypass.py holds 216 of them |
| signoff drc | 6 s | 40 s | |
| signoff lvs, pex, lef, original, rebuilt, lock | 1 s or less each | 1 s or less each | |
| signoff logic | 19 s | 42 s | elv_bkfa at tt, ss and sf_cold |
| signoff spec | 121 s | 236 s | four benches at three corners; the bypass bench alone takes about 75 s of one core a corner, bkfa_energy about 28 s |
| signoff faults | 62 s | 102 s | two planted faults, each a copy built and simulated at three corners |

The bypass bench runs nine chains of up to nine slices each, three patterns for each length, and is the
longest single ngspice run. On 2 cores the twelve transients of the spec check share the two cores.

Characterisation, the mul4 bench and the routed block are not built yet. Their budgets (2
core-minutes a cell and corner, 30 core-minutes for mul4 at both corners) stand in the architecture
until their first measured run is written here. The third corner adds half again to each of them.
