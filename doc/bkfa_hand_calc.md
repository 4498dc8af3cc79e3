# elv_bkfa carry precharge

The carry node xc of elv_bkfa precharges through MPC1 and MPC2 in series (W = 0.30 um, L = 0.13 um)
once both CE and SE are low. We check the simulated precharge time against a charge estimate,
t = Q / I, at ss (mos_ss, 1.08 V, 125 C) and again at tt, using the wiring capacitance of the
extracted layout. The vector is SI = CI = 1, A = 0 with M = 1, and t runs from the 50% fall of the
later eval line to xc at 90% of VDD.

## Charge

Three groups of nodes take charge from the pMOS pair:

- xc itself, which swings from 0 to 0.9 VDD.
- pc, between MPC1 and MPC2, which was pulled to 0 through MPC2 while SE was low.
- nc1, fc and nc2 of the carry n-block, which stay joined to xc through MNC1, MNC2, MNC4 and MNC5
  while the inputs are held. They charge through nMOS source followers, so we take their swing as
  VDD - 0.5 V (threshold with body effect).

We read per-unit device capacitances from the kit's model at half the supply. A gate is its intrinsic
capacitance plus both overlaps, and a drain is its junction at the schematic's default AD
(0.34 um x W) plus the gate-drain overlap. The drain areas of the layout are within 10% of those
defaults on xc.

| Per um of W (fF) | tt | ss |
|---|---|---|
| nMOS gate | 1.60 | 1.47 |
| pMOS gate | 1.38 | 1.28 |
| nMOS drain | 0.91 | 0.94 |
| pMOS drain | 0.74 | 0.78 |

On xc sit the drains of MPC2 (0.30), MPKC2 (0.15), MNC1 and MNC3 (0.30 each) and the gates of MPIC
(0.45), MNIC and MNS4 (0.30 each). The gate-drain overlaps of MPIC and MNIC count twice, because KO
falls while xc rises. The internal nodes hold ten nMOS source and drain regions of 0.30 um and the
channels of the four on devices. Wiring is the total capacitance of each net in the extracted
netlist, couplings included.

| Node | Devices at ss (fF) | Wiring (fF) | Total at ss (fF) |
|---|---|---|---|
| xc | 2.76 | 3.34 | 6.10 |
| pc | 0.47 | 0.01 | 0.48 |
| nc1, fc, nc2 | 3.16 | 2.20 | 5.37 |

The wiring more than doubles xc. Its largest parts are the couplings to SI (0.83 fF), A (0.70 fF)
and VSS (0.52 fF).

## Current

The two series pMOS (gates at 0) carry the precharge alone until xc passes the trip point of the KO
inverter (0.55 V at ss, 0.60 V at tt). KO then falls and the keeper, two series pMOS of 0.15 um,
adds its current. We split the swing there and average each part over three points from DC sweeps of
the pairs at the corner.

| Current at ss (uA) | Precharge pair | Keeper |
|---|---|---|
| xc at 0 | 16.8 | |
| xc at 0.27 V | 16.2 | |
| xc at 0.55 V | 15.1 | 10.3 |
| xc at 0.76 V | 12.6 | 8.7 |
| xc at 0.97 V | 5.6 | 3.9 |

We count all the charge of the internal nodes in the first part, because they stop near VDD - 0.5 V,
close to the trip point.

## Result

| Corner | Q to trip (fC) | I (uA) | Q above trip (fC) | I (uA) | t estimated (ps) | t simulated (ps) | Simulated / estimated |
|---|---|---|---|---|---|---|---|
| ss | 6.72 | 16.0 | 2.79 | 18.7 | 568 | 595 | 1.05 |
| tt | 7.76 | 29.1 | 3.18 | 35.2 | 357 | 371 | 1.04 |

The simulated times come from the bkfa bench on the extracted netlist. Over every carry vector, xc
precharges in 365 to 387 ps at tt and 585 to 620 ps at ss.

The same estimate on the schematic, without wiring, gives 298 ps at ss against 393 ps simulated, a
ratio of 1.32. There the internal nodes are a larger share of the charge, and they are still about
0.1 V short of their final level when xc reaches 90%, which the estimate ignores.
