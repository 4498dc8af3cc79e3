# Row cells

The row cells are the parts of elvimo that OpenROAD places beside sg13g2_stdcell in a glue block. They
sit on the kit's CoreSite (0.48 um by 3.78 um), share the frame of doc/template.md (rails, wells, tap
strips and pSD as the kit's cells draw them), keep every pin on Metal1 and draw no Metal2 within
0.105 um of a side. `check_row_cell` in cells/template.cpp refuses a generator that breaks these rules.
signoff's abutment check places every pair of them, and three kit cells, side by side in every flip.

| Cell | Ports | Function | Sites | Area (um2) |
|---|---|---|---|---|
| elv_dly_l1 | A Y | Y = A, rising edge delayed through an always-on nMOS of L = 1 um | 8 | 14.52 |
| elv_dly_l4 | A Y | the same with L = 4 um | 15 | 27.22 |
| elv_c2 | A B Q | Q = A when A = B, otherwise Q holds | 9 | 16.33 |
| elv_c2r | A B RN Q | elv_c2, with Q forced to 0 while RN is low | 12 | 21.77 |

The areas are signoff's CELL.area_um2. For comparison, the kit's sg13g2_dlygate4sd3_1 is 9 sites
(16.33 um2).

## elv_dly

elv_dly delays the rising edge of its input and passes the falling edge almost at once, which is what a
4-phase bundled-data request needs. The first stage is an inverter whose pull-down runs through MN1
(gate A) and the long nMOS MNL, whose gate is tied to VDD. The second stage is a plain inverter, so Y
follows A. Its rising edge follows the slow fall of x and slows with the delay. At a 50 ps rail-to-rail
input ramp and 5 fF, the Liberty in lib/ (written by char/ on the build of e76b8ba) gives a rise
transition, 20 to 80%, of 98 ps for elv_dly_l1 and 220 ps for elv_dly_l4 at tt (166 and 396 ps at ss),
and falling edges of 52 and 53 ps at tt.

| Device | Net | W (um) | L (um) |
|---|---|---|---|
| MP1 | x A VDD | 0.30 | 0.13 |
| MNL | x VDD s | 0.15 | 1 or 4 |
| MN1 | s A VSS | 0.15 | 0.13 |
| MP3 | s A VDD | 0.15 | 0.13 |
| MP2 | Y x VDD | 0.45 | 0.13 |
| MN2 | Y x VSS | 0.30 | 0.13 |

MNL sits on x and MN1 on VSS. In the first schematic MN1 sat on x, and the delay then hardly grew
with L, because x shared its charge with the channel of the long device the moment A rose.
`study/dly_order.py` simulates both orders on the schematic at tt, with 50 ps input edges and 5 fF on Y:

| L (um) | Rising-input delay, MNL on VSS (ps) | Rising-input delay, MNL on x (ps) |
|---|---|---|
| 1 | 177 | 214 |
| 2 | 228 | 376 |
| 4 | 227 | 677 |

With MNL on x the delay grows about linearly with L, as the on-current of MNL falls, and the family
is named by that length. The falling-input delay stays between 86 and 115 ps in every case. MNL's
channel charge is part of the energy of each rising edge.

MP3 pulls s up to VDD while A is low. Without it s recharges only through MNL, slowly, and after a short
low phase the next rising edge comes early: one reader's runs gave elv_dly_l4 1423 ps at ss after 1 ns
low against 1604 ps after a long rest (design review 37). With MP3 the rising delay after 0.5 ns and
1 ns low is within 2% of the rested one for both members at tt, ss and sf_cold
(tests/test_dly_history.py).

In the layout MN1 and MP3 share the first gate column, and s is one strap from the nMOS to the pMOS
row. MNL lies along the nMOS row, with its gate contacted just above its Activ and tied to VDD in
Metal1. x is a strap at MNL's far end, and A reaches MP1, which carries the pin, in poly under the s and
x straps. MP1 stands in the pMOS row alone, over the gap between the two nMOS strips.

## elv_c2 and elv_c2r

The C-element is static and complementary, so no transistor fights another in any state. qb is pulled
high when A and B are both low, or when Q is low and A or B is low, and pulled low in the dual case.
An inverter drives Q from qb. The feedback branches have one Q device each (MPQa with MPA2, MPQb with
MPB2 and the same in the nMOS row). That costs one device a row against the usual shared Q device, and
lets each row be a single strip with gates in the order B A Q A B Q, so that qb is reached from both
ends of the strip and no wire crosses another in Metal1.

| Device | W (um) |
|---|---|
| stacks and feedback, both rows | 0.30 |
| output inverter, nMOS and pMOS | 0.50 and 0.75 |

elv_c2r adds MPR from qb to VDD and MNR at the foot of the pull-down (node nr), both with gate RN. The
two nr contacts of the strip are joined on Metal2 over the qb_b column, clear of the sides. In the
glue blocks every C-element that can hold state at idle is an elv_c2r (design review 15), and elv_c2
serves only where its inputs agree at idle, as in a join of two requests.

## Pins

Every signal pin is a Metal1 shape 0.21 um wide, so that a Via1 lands anywhere on it: the A and B lanes
of the C-elements, the vertical A and RN bars, and the full-height Y and Q straps. The first layouts had
0.16 um pin lanes, and the router found no access point on B of elv_c2 in some rows of the routed
block (DRT-0073).

## Measured

The Liberty in lib/ is written by char/ from the netlists that `signoff extract` writes, and signoff's
arcs check simulates every table again at each corner. At a 50 ps rail-to-rail input ramp and 5 fF,
from lib/ and the kit's Liberty (`study/dly_compare.py`, on the build of the closing commit):

| Cell | Area (um2) | Rise tt (ps) | Fall tt (ps) | Rise ss (ps) | Fall ss (ps) | Energy tt (fJ) | Energy ss (fJ) |
|---|---|---|---|---|---|---|---|
| elv_dly_l1 | 14.52 | 277 | 113 | 484 | 180 | 9.48 | 7.63 |
| elv_dly_l4 | 27.22 | 850 | 161 | 1552 | 250 | 15.19 | 11.89 |
| elv_c2 | 16.33 | 169 | 254 | 276 | 415 | 17.19 | 13.86 |
| sg13g2_dlygate4sd3_1 | 16.33 | 365 | 379 | 567 | 598 | 41.80 | 32.60 |

Rise and fall name the output edge. Energy is the internal energy of one rising and one falling output,
without the load's C x VDD^2, and for elv_c2 it is the larger of its two inputs. The same script runs
elv_dly_l4 at tt in ngspice, on the extracted netlist, and gets 15.22 fJ from the supply charge against
the Liberty's 15.19 fJ.

elv_dly_l1 delays a rising edge by 277 ps at tt in 89% of the kit cell's area and for less than a
quarter of its energy. elv_dly_l4 gives 2.3 times the kit cell's rising delay for a third of its energy,
in 1.7 times its area. Both pass the falling edge in a third to two fifths of the kit cell's time, which
shortens the return to zero of a 4-phase handshake.

`study/dly_hand.py` checks the rising delay against a hand calculation. Node x holds the wiring of the extracted netlist,
the output inverter's gates and the diffusion on x (3.76 fF for elv_dly_l1 and 3.69 fF for elv_dly_l4
at tt), and MNL's on-current at Vgs = VDD and Vds = VDD/2 comes from one operating point. C x (VDD/2) / I
plus the output inverter's delay gives 231 ps and 713 ps at tt against ngspice's 276 ps and 851 ps, a
ratio of 1.16 to 1.24 over the three corners, and the falling-input delay is the shorter in every case
(run on the build of the closing commit).

## Layout pictures

![elv_dly_l1](elv_dly_l1.png)
![elv_dly_l4](elv_dly_l4.png)
![elv_c2](elv_c2.png)
![elv_c2r](elv_c2r.png)

The pictures are written by `$PYTHON_EXE doc/render.py CELL...` from build/gds.
