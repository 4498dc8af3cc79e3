# elv_bkfa keepers and carry precharge

Every dynamic node of elv_bkfa has a keeper of two series pMOS, W = 0.15 um, gated by the node's
output inverter. The keeper must hold a precharged node for as long as START stays high, yet lose to
the weakest n-stack that discharges the node. We size it on the DC fight at the output inverter's trip
point, with the keeper fully on (gate at VSS) and the node held at the trip voltage. The ratio of the
stack current to the keeper current there is the margin.

The figures below were made on the layout of commit bcf17a0 by `make study`. It extracts the slice
with `signoff extract`, runs study/keeper.py and study/hold.py on the netlist, and runs the bkfa bench at tt and ss
through `signoff sim` for study/precharge.py, which reads the bench's waveform. The bkfa bench of
`signoff run signoff/elvimo.toml` on the same commit gave the same precharge times.

## Keepers

The sum node xs discharges through four series nMOS (MNS1, MNS2, MNS3 and the SE foot MNFS) when
SI = CI = A = 1, which is its weakest path. The carry node xc discharges through three (two of
MNC1 to MNC5 and the CE foot MNFC1, since CE rises before SE). The first layout drew both keepers
0.15/0.13 + 0.15/0.13. At sf_cold (mos_sf, 1.08 V, -40 C) the sum stack then carried 0.90 times the
keeper current and the sum never rose. We drew the inner keeper device (MPKS2, MPKC2) 0.45 um long,
which the first layout could take with one more site (33 sites). The second layout holds the same
keepers in 32 sites (doc/template.md).

### Simulated

study/keeper.py holds the node with a DC source on the extracted slice, opens the keeper gate to a
source of its own, and measures the keeper alone (inputs low) and each discharging input state alone
(keeper gate at VDD). The least stack current over those states is the one in the table.

| Corner | Trip point (V) | Sum stack (uA) | Carry stack (uA) | Keeper (uA) | Sum ratio | Carry ratio |
|---|---|---|---|---|---|---|
| tt | 0.603 | 28.79 | 37.72 | 8.94 | 3.22 | 4.22 |
| ss | 0.547 | 15.01 | 19.72 | 4.49 | 3.34 | 4.39 |
| sf_cold | 0.579 | 17.51 | 23.13 | 8.68 | 2.02 | 2.66 |

With the old keeper the same runs gave a sum ratio of 1.35, 1.46 and 0.90 and a carry ratio of 1.77,
1.91 and 1.19 at tt, ss and sf_cold.

### Hand calculation at sf_cold

We solve each stack from the currents of one nMOS (0.30/0.13) read at the corner. The lower devices of
the stack have their gates at VDD and little voltage across them, so we take each as a linear
resistor of 3.16 kohm (its current at 50 mV). The top device has its gate at VDD, its drain at the trip
point and its source lifted to Vs by the devices below. The stack current is where the top device's
current equals Vs over the resistance below.

| Vs (V) | Top device (uA) | Sum, Vs / 9.48 kohm (uA) | Carry, Vs / 6.32 kohm (uA) |
|---|---|---|---|
| 0.15 | 29.57 | 15.8 | 23.7 |
| 0.20 | 20.88 | 21.1 | 31.6 |

Interpolating between the two rows, the sum stack meets at Vs = 0.199 V and 21.0 uA, and the carry
stack at Vs = 0.168 V and 26.5 uA. For the keeper we take the two series pMOS as one of the summed
length, 0.15/0.58, with its gate at VSS and 0.50 V across it: 8.62 uA.

| Node | Stack, hand (uA) | Stack, simulated (uA) | Ratio, hand | Ratio, simulated |
|---|---|---|---|---|
| Sum | 21.0 | 17.51 | 2.44 | 2.02 |
| Carry | 26.5 | 23.13 | 3.08 | 2.66 |

The hand figures are 15 to 21% above the simulated ones, because the linear-resistor model ignores
the lifted sources of the middle devices. The keeper agrees within 1%. Either way both stacks carry
at least twice the keeper current at the worst corner, and the bkfa bench passes at all three
corners (SO settles 660 ps after SE at sf_cold, where it stalled before).

### Hold and charge sharing

A weaker keeper must still hold a node that stays precharged. study/hold.py runs the extracted slice
at each corner over the eight states of SI, CI and A with M = 1, in two ways. A hold run sets the
inputs during precharge, raises CE at 1 ns and SE at 2 ns, and holds SE high for 1 us. A sharing run
starts with CE and SE high, the node at VDD and every internal stack node at VSS, which is more charge
than the array can leave there. The table gives the lowest level that a node meant to stay high
reached, as a share of VDD.

| Corner | Hold, least (% of VDD) | Sharing, least (% of VDD) | Inverter trip (% of VDD) |
|---|---|---|---|
| tt | 98.3 (xc, A = 1) | 83.8 (xs, inputs low) | 50.3 |
| ss | 98.5 (xc, A = 1) | 84.5 (xs, inputs low) | 50.6 |
| sf_cold | 98.7 (xc, SI = 1) | 87.3 (xs, inputs low) | 53.6 |

The lowest hold level is a coupling dip at the eval edges, not a droop, and the worst sharing case
stays far above the trip point. The storage row of the mul4 bench will measure the held products of
the array.

The longer keeper makes the carry precharge below 5 to 7% slower.

## Carry precharge

The carry node xc precharges through MPC1 and MPC2 in series (W = 0.30 um, L = 0.13 um) once both CE
and SE are low. We check the simulated precharge time against a charge estimate, t = Q / I, at ss
(mos_ss, 1.08 V, 125 C) and at tt, using the wiring capacitance of the extracted layout. The vector is
SI = CI = 1, A = 0 with M = 1, in the evaluation that lowers CE first, as the row timer does, and t runs
from the 50% fall of the later eval line (SE) to xc at 90% of VDD.

### Charge

Three groups of nodes take charge from the pMOS pair:

- xc itself, which swings from 0 to 0.9 VDD.
- pc, between MPC1 and MPC2, which follows xc down through MPC2 while SE is low.
- nc1, fc and nc2 of the carry n-block, which stay joined to xc through MNC1, MNC2, MNC4 and MNC5
  while the inputs are held. They charge through nMOS source followers, so we take their swing as
  VDD - 0.5 V (threshold with body effect).

We read per-unit device capacitances from the kit's model at half the supply. A gate is its intrinsic
capacitance plus both overlaps, and a drain is its junction at the schematic's default AD
(0.34 um x W) plus the gate-drain overlap. The drain areas on xc in the extracted layout add up to 91%
of those defaults.

| Per um of W (fF) | tt | ss |
|---|---|---|
| nMOS gate | 1.60 | 1.47 |
| pMOS gate | 1.38 | 1.28 |
| nMOS drain | 0.91 | 0.94 |
| pMOS drain | 0.74 | 0.78 |

On xc sit the drains of MPC2 (0.30), MPKC2 (0.15), MNC2 and MNC3 (0.30 each) and the gates of MPIC
(0.45), MNIC and MNS4 (0.30 each). The gate-drain overlaps of MPIC and MNIC count twice, because KO
falls while xc rises. The internal nodes hold ten nMOS source and drain regions of 0.30 um and the
channels of the four on devices. Wiring is the total capacitance of each net in the extracted
netlist, couplings included.

| Node | Devices at ss (fF) | Wiring (fF) | Total at ss (fF) |
|---|---|---|---|
| xc | 2.76 | 3.14 | 5.90 |
| pc | 0.47 | 0.01 | 0.48 |
| nc1, fc, nc2 | 3.16 | 2.12 | 5.28 |

The wiring more than doubles xc. The tt column takes the same wiring with the device figures at tt.

### Current

The two series pMOS carry the precharge alone until xc passes the trip point of the KO inverter. KO
then falls and the keeper adds its current. We split the swing there and average each part over three
points. study/precharge.py gives the currents of the pair (keeper off) and of the keeper alone, with
xc held by a source on the extracted slice.

| xc at ss (V) | Precharge pair (uA) | Keeper (uA) |
|---|---|---|
| 0 | 16.76 | |
| 0.27 | 16.17 | |
| 0.55 | 15.07 | 4.48 |
| 0.76 | 12.65 | 3.68 |
| 0.97 | 5.64 | 1.56 |

| xc at tt (V) | Precharge pair (uA) | Keeper (uA) |
|---|---|---|
| 0 | 30.47 | |
| 0.30 | 29.37 | |
| 0.61 | 27.16 | 8.90 |
| 0.84 | 22.31 | 7.12 |
| 1.08 | 9.60 | 2.92 |

We count all the charge of the internal nodes in the first part, because they stop near VDD - 0.5 V,
close to the trip point.

### Result

| Corner | Q to trip (fC) | I (uA) | Q above trip (fC) | I (uA) | t estimated (ps) | t simulated (ps) | Simulated / estimated |
|---|---|---|---|---|---|---|---|
| ss | 6.58 | 16.0 | 2.69 | 14.4 | 598 | 597 | 1.00 |
| tt | 7.59 | 29.0 | 3.09 | 26.0 | 380 | 378 | 0.99 |

Over every evaluation that discharges xc, in both orders of the eval lines, it precharges in 377 to
401 ps at tt and 597 to 632 ps at ss. With the first keeper, on
the layout of commit 0f3f5ea, the same vector took 585 ps at ss and 365 ps at tt (study/precharge.py on
the bkfa bench's waveform), and on the 33-site layout of commit 134eab9 it took 616 and 389 ps.
