# elv_bkfa carry precharge

The carry node xc of elv_bkfa precharges through MPC1 and MPC2 in series (W = 0.30 um, L = 0.13 um)
once both CE and SE are low. We check the simulated precharge time against a charge estimate,
t = Q / I, at ss (mos_ss, 1.08 V, 125 C) and again at tt. The vector is SI = CI = 1, A = 0 with M = 1,
and t runs from the 50% fall of the later eval line to xc at 90% of VDD.

## Charge

Three groups of nodes take charge from the pMOS pair:

- xc itself, which swings from 0 to 0.9 VDD.
- pc, between MPC1 and MPC2, which was pulled to 0 through MPC2 while SE was low.
- nc1, fc and nc2 of the carry n-block, which stay joined to xc through MNC1, MNC2, MNC4 and MNC5
  while the inputs are held. They charge through nMOS source followers, so we take their swing as
  VDD - 0.5 V (threshold with body effect).

We read per-unit capacitances from the kit's model at half the supply. A gate is its intrinsic
capacitance plus both overlaps, and a drain is its junction at the default AD (0.34 um x W) plus the
gate-drain overlap.

| Per um of W (fF) | tt | ss |
|---|---|---|
| nMOS gate | 1.60 | 1.47 |
| pMOS gate | 1.38 | 1.28 |
| nMOS drain | 0.91 | 0.94 |
| pMOS drain | 0.74 | 0.78 |

On xc sit the drains of MPC2 (0.30), MPKC2 (0.15), MNC1 and MNC3 (0.30 each) and the gates of MPIC
(0.45), MNIC and MNS4 (0.30 each). The gate-drain overlaps of MPIC and MNIC count twice, because KO
falls while xc rises. The internal nodes hold ten nMOS source and drain regions of 0.30 um and the
channels of the four on devices.

| Node | C at tt (fF) | C at ss (fF) | Swing at ss (V) |
|---|---|---|---|
| xc | 2.86 | 2.76 | 0.97 |
| pc | 0.45 | 0.47 | 0.97 |
| nc1, fc, nc2 | 3.15 | 3.16 | 0.58 |

The internal nodes carry about a third of the charge, so a figure for xc alone would be short by
almost half.

## Current

The current of the two series pMOS with both gates at 0 comes from a DC sweep of the pair at the
corner. It stays near its saturated value until xc passes VDD/2 and falls steeply above that, so we
average it at 0, 0.45 VDD and 0.9 VDD.

| Current (uA) | tt | ss |
|---|---|---|
| xc at 0 | 30.5 | 16.8 |
| xc at 0.45 VDD | 27.9 | 15.4 |
| xc at 0.9 VDD | 9.6 | 5.6 |
| Mean | 22.7 | 12.6 |

## Result

| Corner | Q (fC) | I (uA) | t estimated (ps) | t simulated (ps) | Simulated / estimated |
|---|---|---|---|---|---|
| ss | 4.97 | 12.6 | 395 | 393 | 1.00 |
| tt | 5.78 | 22.7 | 255 | 251 | 0.98 |

The simulated times come from the schematic. Over every carry vector of the bkfa bench, xc
precharges in 242 to 269 ps at tt and 380 to 420 ps at ss. The agreement is closer than the method
deserves. The estimate leaves out the keeper, which helps once KO has fallen, and it charges the
internal nodes fully, although they are still about 0.1 V short when xc reaches 90%. Those two
errors partly cancel.

## Extracted netlist

The layout adds wiring to xc. In the netlist from `signoff extract signoff/elvimo.toml elv_bkfa` the
capacitors on xc add up to 3.34 fF, of which 0.19 fF couples to KO. KO falls while xc rises, so we
count that part twice. The device part of the node, pc and the internal nodes stay as above, and so
does the current.

| Corner | Q (fC) | I (uA) | t estimated (ps) | t simulated (ps) | Simulated / estimated |
|---|---|---|---|---|---|
| ss | 8.39 | 12.6 | 666 | 585 to 595 | 0.88 to 0.89 |
| tt | 9.59 | 22.7 | 422 | 365 to 371 | 0.86 to 0.88 |

The simulated times come from the bkfa bench of the signoff run on the extracted netlist, for
SI = CI = 1, A = 0, M = 1 with KI at 0 and at 1, in both precharge orders. The estimate is 12 to 14%
long, well inside the factor of 1.5 that we set for this comparison. The keeper, which the estimate
leaves out, helps once KO has fallen, and that accounts for part of the difference. We have not
separated the rest.
