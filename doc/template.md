# Slice template

Every slice is drawn on the frame of elv_bkfa, the widest cell of the array, so that slices abut in a row and
mirrored rows share their rails. The frame follows the kit's CoreSite cells at the edges and adds fixed Metal2
tracks for the row signals and fixed Metal3 pins for the vectors. All numbers are in um, with the origin at the
lower left corner of the outline. Cells/elv_cells draws the frame from cells/template.hpp, which holds the same
values.

## Outline, rails and wells

The bit pitch is 33 sites (15.84). A single nMOS row and a single pMOS row with shared diffusion hold the 34
devices of elv_bkfa, and the straps and taps between the rows set the width. The first layout needed 32 sites:
the row-cell estimate of 22 to 28 sites assumed gate pitches that the routing between the rows does not allow.
The 33rd site came with the 0.45 um inner keepers (doc/bkfa_hand_calc.md). Each longer keeper gate widens its
strip, and the carry and sum blocks below have to move right with it to keep their taps clear of the keeper
poly and of the xs strap.

| Item | Layer | Box |
|---|---|---|
| Outline | prBoundary 189/4 | 0 to W by 0 to 3.78 |
| VSS rail, pin | Metal1 | 0 to W by -0.22 to 0.22 |
| VDD rail, pin | Metal1 | 0 to W by 3.56 to 4.00 |
| NWell | 31/0 | -0.24 to W+0.24 by 1.75 to 4.17 |
| ptap Activ | 1/0 | 0 to W by -0.15 to 0.15 |
| ptap pSD | 14/0 | -0.07 to W+0.07 by -0.18 to 0.18 |
| ntap Activ | 1/0 | 0 to W by 3.63 to 3.93, no pSD |
| pMOS pSD | 14/0 | -0.07 to W+0.07 by 1.76 to 3.60 |
| Tap contacts | Cont | 0.16 square at x = 0.24 + 0.48 k, y = 0 and y = 3.78 |

W is the width, a whole number of 0.48 sites.

## Device rows

The pSD rules fix the rows. A pMOS gate must lie 0.30 inside the pMOS pSD (pSD.i) and an nMOS gate 0.30 away from the
ptap pSD (pSD.j), so all nMOS Activ starts at y = 0.48 and all pMOS Activ ends at y = 3.30.

| Row | Activ | Contact centres | Poly end caps |
|---|---|---|---|
| nMOS, W 0.30 | 0.48 to 0.78 | y = 0.63 | 0.30 to 0.96 |
| pMOS, W 0.30 | 3.00 to 3.30 | y = 3.15 | 2.82 to 3.48 |
| pMOS, W 0.45 (inverters) | 2.85 to 3.30 | y = 3.15 | 2.67 to 3.48 |
| pMOS, W 0.15 (keepers, L 0.45 and 0.13) | 3.15 to 3.30 | none | keeper poly contact at y = 2.89 |

Neighbouring gates are 0.18 apart over a node without a contact and 0.11 from a contact. Two gates that both need a
poly contact in the band are 0.35 apart. A gate beside a contact whose Metal1 crosses the band is 0.22 from it.
Wider devices step their Activ out 0.23 past the gate (Act.c), and the keepers narrow to 0.15 between the contact
squares, 0.14 from the contact.

## Metal2 tracks

Metal2 runs horizontally on seven tracks. The five row tracks abut from slice to slice. The carry track holds KO as
a piece from the left edge and KI as a separate piece from the right edge, so the KO of a slice meets the KI of its
left neighbour. Every other piece of Metal2 keeps 0.105 from the left and right edges.

| Track | y | Use in elv_bkfa |
|---|---|---|
| over the nMOS contacts | 0.63 | internal: fc, fs, Via2 stacks of the Metal3 pins |
| level 1 | 1.065 | M, pin over the full width |
| level 2 | 1.475 | CE, pin over the full width |
| level 3 | 1.885 | MB, pin over the full width |
| level 4 | 2.295 | SE, pin over the full width |
| level 5 | 2.705 | internal: CI from its pin to the carry and sum gates |
| carry, over the pMOS contacts | 3.15 | KO from x = 0, KI to x = W, SI in between |

The tracks are 0.20 wide. Poly contacts in the band sit on the same five levels, so a gate reaches its track
through one stacked contact and Via1.

## Metal3 pins

The vectors enter and leave on Metal3 stripes 0.20 wide from y = 0.42 to y = 3.36. SO lies directly beside SI and
CO directly beside CI, with no other Metal3 between the two, so the tiler can jog the output of one row into the
input of the next at the row boundary. Slices draw no other Metal3 and no Metal4.

| Pin | x (centre) | Direction |
|---|---|---|
| A | 6.18 | input |
| SO | 12.83 | output |
| SI | 13.56 | input |
| CI | 14.07 | input |
| CO | 14.80 | output |

## Floorplan of elv_bkfa

The carry block sits at the left with the KO inverter at the edge, the sum block in the middle and the two bypass
muxes at the right, next to the pins they drive and the KI piece they read. The M and MB gates of each mux cross
over in poly, so each mux needs only the M and MB tracks.

```
 y     0        3.4                 6.2                 9.5         12.1       13.9     15.84
4.00   +=============================== VDD rail over the ntap ===============================+
3.30   | pMOS: KO inv, |                                 | xs foot, sum    | SO mux  | CO mux |
       | CE/SE precharge,   (no pMOS)                    | keepers, sum    | pMOS    | pMOS   |
3.00   | carry keepers |                                 | inverter        |         |        |
3.15   |<== KO ====>|            SI (carry track) <===================================|<= KI =|
2.705  |            |  CI (level 5) --------------------------------------------------+       |
2.295  |<=================================== SE ============================================>|
1.885  |<=================================== MB ============================================>|
1.475  |<=================================== CE ============================================>|
1.065  |<=================================== M  ============================================>|
0.78   | nMOS: KO inv, | carry block    | A | sum block      | SE foot, sum | SO mux  | CO mux |
0.48   | CE/SE foot    | (maj)          |pin| (SI CI A, xc)  | inverter     |         |        |
0.63   |    fc ===================== fc      fs ======================= fs                    |
0.00   +=============================== VSS rail over the ptap ===============================+
                                        A                               SO  SI  CI  CO   (Metal3 pins)
```

The nMOS strips are, left to right (gate signal between the nodes, a dot for a node with no contact):

- KO [xc] VSS [CE] fc [SE] VSS
- fc [CI] . [SI] xc [A] nc2 [SI] fc [CI] nc2
- fs [A] ns3 [CI] fs [SI] ns3 [xc] xs [SI] . [CI] . [A] fs
- fs [SE] VSS [xs] sum [M] SO [MB] SI
- CI [MB] CO [M] KI

The pMOS strips are:

- KO [xc] VDD [CE] . [SE] xc [KO] . [KO] VDD
- VDD [SE] xs [sum] . [sum] VDD [xs] sum [MB] SO [M] SI
- CI [M] CO [MB] KI

The two fs contacts on either side of the 0.475 Activ gap are joined in Metal1. The sum strip of the pMOS row hangs
from the sum contact, and the gap is what moves it far enough right that the xs strap coming down from it keeps M1.b
from the A lane contact on MNS3. The generator derives the gap from that rule.
