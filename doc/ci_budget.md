# CI budget

CI must finish `.ci/run` within 60 minutes on 8 cores and on 2, and spend at most 110 core-minutes in
all. We time it on a clean clone, once on all 8 cores of the development machine and once under
`taskset -c 0,1`, with an empty HOME and a copy of shared/ beside the clone. The Debian and Python
packages were already installed in both runs, so a fresh machine adds its download time to the first
line.

## Whole run

Both runs are of commit beafe2e, which builds and signs off elv_bkfa and the four row cells at tt, ss
and sf_cold, characterises all five, routes elv_pipe2 with ORFS, runs its bundling check and its
Icarus testbenches, and runs the bkfa, bkfa_energy, bypass and model benches at the three corners.

| Run | Wall time | CPU time (user + sys) |
|---|---|---|
| 8 cores | 10 min 46 s | 34.5 core-minutes |
| 2 cores (`taskset -c 0,1`) | 21 min 35 s | 35.7 core-minutes |

Commit e76b8ba then added MP3 to elv_dly and 18 history cases to pytest (33 s). Its clean-clone run on
8 cores took 11 min 36 s and 36.1 core-minutes, with pytest at 216 s.

The last runs of the previous issue (commit da6592c, elv_bkfa alone) took 4 min 16 s on 8 cores and
7 min 10 s on 2, at 14.4 and 13.0 core-minutes.

## Items

The signoff checks run in parallel with each other, so their times overlap and do not add up to the
whole. On 2 cores drc and routed wait for the simulations, so their times there are mostly waiting. The 8-core column is from the run above, and so is the 2-core column unless a note says
otherwise.

| Item | 8 cores | 2 cores | Notes |
|---|---|---|---|
| compile (geom, model, cells) | 11 s | 17 s | 0.5 core-minutes, a clean build timed apart from CI on commit 41a7764 |
| cell views, `elv_cells` for five cells | under 0.1 s | under 0.1 s | budget 5 s for the library |
| characterisation, whole library | see below | see below | one ngspice process a cell and corner, 15 in all, in parallel up to the core count |
| ORFS, elv_pipe2 | 1 min 49 s | | 2.3 core-minutes, on 4 cores (`taskset -c 2-5`) of a machine whose other cores ran the 2-core CI; NUM_CORES is at most 4 |
| bundling check, three corners | 2 s | | |
| ctest, 36 tests | 4.6 s | 6.4 s | |
| pytest | 191 s | 189 s | 684 tests and 5 expected failures; tests/test_bundling.py routes the planted short request through ORFS, about 100 s of it |
| signoff drc | 6 s | 300 s | |
| signoff lvs, pex, lef, original, rebuilt, lock, liberty | 3 s or less each | 4 s or less each | |
| signoff abutment | 73 s | 52 s | 500 junctions of the four row cells and three kit cells |
| signoff routed | 12 s | 292 s | DRC and LVS of elv_pipe2 |
| signoff logic | 92 s | 480 s | five cells at three corners |
| signoff arcs | 151 s | 662 s | 522 items |
| signoff spec | 149 s | 676 s | four benches at three corners |
| signoff faults | 58 s | 105 s | two planted faults, each a copy built and simulated at three corners |

## Characterisation

Each line is the ngspice processor time of one cell and corner, every table point in one process, as
char/ prints it in the 8-core run. The budget is 2 core-minutes (120 s) a cell and corner.

| Cell | Runs | tt | ss | sf_cold |
|---|---|---|---|---|
| elv_dly_l1 | 98 | 1.6 s | 1.9 s | 1.5 s |
| elv_dly_l4 | 98 | 1.8 s | 1.6 s | 1.6 s |
| elv_c2 | 196 | 11.6 s | 10.5 s | 11.5 s |
| elv_c2r | 392 | 23.3 s | 21.9 s | 21.9 s |
| elv_bkfa | 548 | 86.0 s | 85.2 s | 81.1 s |

The library takes about 6.4 core-minutes. elv_bkfa uses up to 72% of its budget, on 3 by 3 tables.
`make test` after `make` does not characterise again, because the Liberty and the Verilog are file
targets of the Makefile.

The mul4 bench is not built yet. Its budget (30 core-minutes at both corners) stands in the
architecture until its first measured run is written here.
