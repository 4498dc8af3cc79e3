# CI budget

CI must finish `.ci/run` within 60 minutes on 8 cores and on 2, and spend at most 110 core-minutes in
all. We time it on a clean clone, once on all 8 cores of the development machine and once under
`taskset -c 0,1`, with an empty HOME and a copy of shared/ beside the clone. The Debian and Python
packages were already installed in both runs, so a fresh machine adds its download time to the first
line.

## Whole run

Both runs are of commit 41a7764, which signs off elv_bkfa at tt, ss and sf_cold.

| Run | Wall time | CPU time (user + sys) |
|---|---|---|
| 8 cores | 1 min 45 s | 6.7 core-minutes |
| 2 cores (`taskset -c 0,1`) | 3 min 43 s | 6.9 core-minutes |

## Items

The signoff checks run in parallel with each other, so their times overlap and do not add up to the
whole.

| Item | 8 cores | 2 cores | Notes |
|---|---|---|---|
| compile (geom, model, cells) | 11 s | 17 s | 0.5 core-minutes, a clean build timed apart from CI |
| cell views, `elv_cells` for elv_bkfa | under 0.01 s | under 0.01 s | budget 5 s for the library |
| ctest, 19 tests | 3.0 s | 4.6 s | `elv_model check 8` alone takes 0.01 s |
| pytest, 115 tests | 9.9 s | 9.3 s | |
| signoff drc | 5 s | 32 s | |
| signoff lvs, pex, lef, original, rebuilt, lock | 1 s or less each | 1 s or less each | |
| signoff logic | 14 s | 41 s | elv_bkfa at tt, ss and sf_cold |
| signoff spec | 27 s | 95 s | bkfa bench and model bench, each a 384 ns transient at three corners |
| signoff faults | 51 s | 96 s | two planted faults, each a copy built and simulated at three corners |

The model bench added one ngspice run of the slice for each corner. On 2 cores the six transients of
the spec check share the two cores, which is most of its 95 s.

Characterisation, the mul4 bench and the routed block are not built yet. Their budgets (2
core-minutes a cell and corner, 30 core-minutes for mul4 at both corners) stand in the architecture
until their first measured run is written here. The third corner adds half again to each of them.
