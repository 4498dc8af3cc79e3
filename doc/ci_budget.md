# CI budget

CI must finish `.ci/run` within 60 minutes on 8 cores and on 2, and spend at most 110 core-minutes in
all. We time it on a clean clone, once on all 8 cores of the development machine and once under
`taskset -c 0,1`, with an empty HOME. The apt and pip steps found their packages already installed in
both runs, so a fresh machine adds its download time to the first line.

## Whole run

| Run | Wall time | CPU time (user + sys) |
|---|---|---|
| 8 cores, clean clone of commit 46f0a94 | 1 min 47 s | 4.7 core-minutes |
| 2 cores (`taskset -c 0,1`), clean clone of commit 9708d5f | 2 min 17 s | 4.2 core-minutes |

The two commits differ only in documents and in how geom/ is configured.

## Items

Wall times from clean-clone runs of commit 9708d5f. The signoff checks run in parallel with each
other, so their times overlap and do not add up to the whole.

| Item | 8 cores | 2 cores | Notes |
|---|---|---|---|
| compile (geom, model, cells) | 8 s | 13 s | 0.35 core-minutes, measured apart from CI |
| cell views, `elv_cells` for elv_bkfa | under 0.01 s | under 0.01 s | budget 5 s for the library |
| ctest, 18 tests | 2.3 s | 2.3 s | `elv_model check 8` alone takes 0.01 s |
| pytest, 35 tests | 4.9 s | 4.8 s | |
| signoff drc | 6 s | 37 s | |
| signoff lvs, pex, lef, original, rebuilt | 1 s or less each | 1 s or less each | |
| signoff logic | 8 s | 32 s | elv_bkfa at tt and ss |
| signoff spec | 27 s | 33 s | bkfa bench at tt and ss, model bench |
| signoff faults | 48 s | 73 s | two planted faults, each a copy built and simulated |

Characterisation, the mul4 bench and the routed block are not built yet. Their budgets (2
core-minutes a cell and corner, 30 core-minutes for mul4 at both corners) stand in the architecture
until their first measured run is written here.
