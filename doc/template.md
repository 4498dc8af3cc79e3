# Slice template

Every slice is drawn on the frame of elv_bkfa, the widest cell of the array, so that slices abut in a row and
mirrored rows share their rails. The frame follows the kit's CoreSite cells at the edges and adds fixed Metal2
tracks for the row signals and fixed Metal3 pins for the vectors. All numbers are in um, with the origin at the
lower left corner of the outline. Cells/elv_cells draws the frame from cells/template.hpp, which holds the same
values.

## Outline, rails and wells

The bit pitch is 32 sites (15.36). A single nMOS row and a single pMOS row with shared diffusion hold the 34
devices of elv_bkfa. The nMOS row is full from the carry block to the end of the sum block, and the pMOS row is full
over the KO inverter, the carry precharge and keepers at the left and over the sum precharge, keepers and inverter
further right. Each row leaves the other's crowded stretch half empty, so the width is set by whichever row is
fuller at each x and not by the device count. The second layout took one site off the first (33) by moving the A
pin out of the nMOS row and by starting the carry block under the carry keepers. The aim of 24 sites is not met
(see "Towards 24 sites" below).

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
left neighbour. Every other piece of Metal2 keeps 0.105 (half of M2.b) from all four edges, so that abutting and
mirrored copies keep M2.b. check_row_tracks in cells/template.cpp checks the four row tracks and these clearances
for every slice, whatever its width.

| Track | y | Use in elv_bkfa |
|---|---|---|
| over the nMOS contacts | 0.63 | internal: fc, fs, Via2 stacks of the Metal3 pins |
| M | 1.065 | pin over the full width |
| MB | 1.545 | pin over the full width |
| CE | 2.08 | pin over the full width |
| SE | 2.615 | pin over the full width |
| carry, over the pMOS contacts | 3.15 | KO from x = 0, KI to x = W, A's pin pad, SI in between |
| over the VDD rail | 3.57 | internal: CI from its riser in the sum block to the CI pin |

The tracks are 0.20 wide. M and MB are one poly contact plus Gat.b apart, the least at which a mux gate can take
both. CE and SE split the rest of the band up to the carry track into three equal gaps of 0.335, because every
eval-line edge charges the coupling to both neighbours. A Metal2 wire on the old level 5 between them would have
added a third neighbour at 0.21, so CI runs over the VDD rail instead. The edge of that track is 0.11 from the
cell edge, so the mirrored row's copy lies 0.22 away, and Metal2 reaches it from the carry track only where nothing
else lies on the carry track. Over its span (x from 7.83 to 13.78 in elv_bkfa) no via can reach the VDD rail from
above.

Gates reach M, MB, CE and SE through a poly contact and Via1 at the track. The other nets of the slice use Metal1
lanes in the band at five levels, 1.065, 1.475, 1.885, 2.295 and 2.705 (levels 1 to 5).

## Metal3 pins

The vectors enter and leave on Metal3 stripes 0.20 wide from y = 0.42 to y = 3.36. SO lies directly beside SI and
CO directly beside CI, with no other Metal3 between the two, so the tiler can jog the output of one row into the
input of the next at the row boundary. Slices draw no other Metal3 and no Metal4.

| Pin | x (centre) | Direction |
|---|---|---|
| A | 4.06 | input |
| SO | 12.23 | output |
| SI | 12.96 | input |
| CI | 13.47 | input |
| CO | 14.20 | output |

## Keep-outs for the tiler and the other slices

- Every slice of a row keeps its Metal3 off the SO, SI, CI and CO x positions of the bit pitch, because the
  vectors of the lower weights leave their last row and run down over the timers and end slices.
- Straps from the VDD rail to Metal4 keep clear of the span of the track over the VDD rail and of the Metal3
  jogs at the row boundaries.
- The row timer sits right of the LSB slice and drives M, MB, CE and SE into it by abutment.

## Floorplan of elv_bkfa

The carry block sits at the left with the KO inverter at the edge, the sum block in the middle and the two bypass
muxes at the right, next to the pins they drive and the KI piece they read. The M and MB gates of each mux cross
over in poly: the nMOS gate on one column takes M at its track, the pMOS gate above it takes MB from the next track
up, and a poly jog between the two contacts carries MB to the nMOS gate of the other column.

```
 y     0        2.6                 5.8                 9.0         11.5       13.0     15.36
4.00   +=============================== VDD rail over the ntap ===============================+
3.57   |                                         CI <=================================+       |
3.30   | pMOS: KO inv, |                         | xs foot, sum    | SO mux  | CO mux |
       | CE/SE precharge,   (no pMOS)            | keepers, sum    | pMOS    | pMOS   |
3.00   | carry keepers |       A pad             | inverter        |         |        |
3.15   |<== KO ==>|             [A]          SI (carry track) <=============|<= KI =|
2.615  |<=================================== SE ============================================>|
2.08   |<=================================== CE ============================================>|
1.545  |<=================================== MB ============================================>|
1.065  |<=================================== M  ============================================>|
0.78   | nMOS: KO inv, | carry block  | sum block              | SE foot, sum | SO mux  | CO mux |
0.48   | CE/SE foot    | (maj)        | (SI CI A, xc)          | inverter     |         |        |
0.63   |    fc ================= fc      fs ======================= fs                        |
0.00   +=============================== VSS rail over the ptap ===============================+
                     A                                              SO  SI  CI  CO   (Metal3 pins)
```

The nMOS strips are, left to right (gate signal between the nodes, a dot for a node with no contact):

- KO [xc] VSS [CE] fc [SE] VSS
- fc [SI] . [CI] xc [A] nc2 [SI] fc [CI] nc2
- fs [A] ns3 [CI] fs [SI] ns3 [xc] xs [CI] . [SI] . [A] fs
- fs [SE] VSS [xs] sum [M] SO [MB] SI
- CI [MB] CO [M] KI

The pMOS strips are:

- KO [xc] VDD [CE] . [SE] xc [KO] . [KO] VDD
- VDD [SE] xs [sum] . [sum] VDD [xs] sum [MB] SO [M] SI
- CI [M] CO [MB] KI

The band holds the Metal1 lanes. Level 1 carries xc from the KO inverter's gate to the carry block, nc2, ns3 and
xs. Level 2 carries A, level 3 carries xc on to the sum block's MNS4 and, right of it, the sum node from its
keepers to its strap, level 4 carries SI and level 5 carries CI. Each lane runs only between its own gates. Every
net that joins the nMOS row to the pMOS row (KO, xc, xs, sum and the mux nodes) is a Metal1 wall across the band,
so SI and CI leave their gates on Metal2. SI rises at MNS1 to the carry track and runs right to its pin. CI rises at
MNS2 to the track over the VDD rail. A rises on MNC3's poly to a contact at the carry track, where its pin sits.

The series pairs are ordered for these risers. In the carry block SI comes before CI, so the SI gate can sit under
the carry keepers' poly square, which only the CI contact at level 5 has to clear. In the sum block CI comes before
SI, so the CI lane ends before the SI riser crosses level 5.

The two fs contacts on either side of the Activ gap are joined in Metal1. The sum strip of the pMOS row hangs from
the sum contact. The generator moves it right until the xs strap coming down from it keeps M1.b from the A lane
contact on MNS3, and until VDD_c keeps M1.b from the SI riser's Via1 pad. The gap in the nMOS row follows from
that.

## Towards 24 sites

The count of devices does not set the width. Over the carry and sum blocks the nMOS row is dense while the pMOS row
is empty, and at the two ends the pMOS row is dense over a sparse nMOS row. Three changes would each take a site or
more, and each is a new floorplan rather than a change of this one.

- Two nMOS rows with shared gate columns (the sum block below, the carry block above, aligned on the SI, CI and A
  gates). It needs the contacts of the lower row to reach Metal2 without a Metal1 strap through the upper row.
- The sum keepers, the sum precharge and the inverter in the pMOS row over the sum block. That needs xs to reach
  them without a Metal1 wall across the SI, CI and A lanes.
- A single keeper device of 0.15/0.58 in place of each series pair, which saves one gate space in each keeper but
  needs the keeper study again.
