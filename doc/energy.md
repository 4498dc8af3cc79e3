# Energy of the carry-save array

The carry-save array's energy per product is spent in five places: the logic of every adding slice, the
CE and SE lines of every adding row, the bypass muxes of the dormant rows, which pass each SI or CI pulse on
through a transmission gate, the M and MB lines of every row whose MR bit changes, and the A inputs of
every slice whose MD bit rises. We measure each on one extracted elv_bkfa and weight it by how often it
occurs. The first three follow from the row rules over the 65,536 products of the 8x8 array. The last two
depend on the order in which products arrive, so the estimate takes their counts as inputs.

## How we measure

The bkfa_energy bench (benches/bkfa_energy.sp) runs one adding slice through the eight states of SI, CI
and A with KI = 0. Each cycle is what a row sees: the inputs rise from 0, CE rises, SE follows 1 ns later,
CE falls first and SE after it, and the inputs return to 0. The slice has a supply of its own, and its
energy is VDD times the charge drawn from that supply over the cycle. SO, CO and KO are loaded by further
elv_bkfa instances on another supply, so the next slice's input charge is counted and its internal
energy is not. The line energy is VDD times the charge that the CE and SE sources deliver from the start
of their rise to the start of their fall, which is C VDD^2 for a plain capacitor.

A third slice takes one toggle of M and MB each way (one line rises while the other falls) and one rise
of A in a dormant and in a waiting adding row. The toggle figure is the rising line's charge plus the
slice's own supply, averaged over the two directions. The A figure is the larger of the two rows. In the
dormant row it includes the charge that A lets the precharged carry node give to nc2, which a real
dormant row pays only after an evaluation has left nc2 low, so it is an upper bound.

A bypassed slice (M = 0) takes one SI pulse and one CI pulse. Its figure is the charge of the pulse source
plus its own supply, less the input charge of a lone load slice pulsed in the same run, because in a
chain the next slice's input belongs to the next slice. With that subtraction our figures of the first
layout (14.5 and 15.3 fJ at tt) match the ones the issue gives for it (14.4 and 15.2 fJ).

study/line_energy.py checks the line figure at tt against C VDD^2, with C taken from the extracted
capacitors on CE and SE and W L Cox of the gates on them (toxo from the kit's model library). CE and SE
couple to each other. In the timer's order CE's source takes back on the SE rise what it gave, and SE's
source pays again on the CE fall, so the coupling counts once on each line. The measured figure is 0.88
of the hand figure on the second layout and 0.92 on the first, because W L Cox overstates the gate
charge (the model shortens the charge length).

## Per slice

Both layouts were run with the bench of commit 19f1308 (the figures above the M and MB row did not move
from commit 859cb76). The first layout is the 33-site elv_bkfa of
commit 9d31272, and the second is the 32-site one of commit bcf17a0 (doc/template.md). Each figure comes
from `signoff sim signoff/elvimo.toml bkfa_energy --corner C` on that layout.

| Figure (fJ) | tt, first | tt, second | ss, first | ss, second |
|---|---|---|---|---|
| Adding slice, least (SI CI A = 000) | 0.1 | 0.1 | 0.09 | 0.09 |
| Adding slice, average over 8 states | 28.9 | 30.2 | 23.0 | 24.0 |
| Adding slice, most (111) | 53.4 | 56.0 | 42.7 | 44.7 |
| CE line | 12.7 | 5.3 | 10.2 | 4.3 |
| SE line | 13.8 | 12.7 | 11.1 | 10.2 |
| CE and SE (e_lines) | 26.5 | 18.1 | 21.3 | 14.5 |
| Bypassed slice, SI pulse | 14.5 | 16.0 | 11.7 | 12.8 |
| Bypassed slice, CI pulse | 15.3 | 13.6 | 12.5 | 11.2 |
| Next slice's SI input (load) | 10.1 | 12.0 | 8.2 | 9.7 |
| Next slice's CI input (load) | 12.9 | 10.8 | 10.5 | 8.8 |
| M and MB toggle | 14.3 | 15.3 | 11.5 | 12.3 |
| A rise | 6.7 | 7.1 | 5.3 | 5.6 |

- The lines fell to 68% of the first layout's, short of the aim of half. CE and SE now lie 0.335 um from
  their neighbours instead of 0.21, and CI no longer runs between SE and MB. The CE-SE coupling (2.17 fF)
  is now the largest capacitor on either line, and it lands on SE.
- The logic rose by 4% on average. The states with a single input at 1 (sum = 1) rose most, by 2 to
  4 fJ, because the next slice's SI input, which SO charges, grew from 10.1 to 12.0 fJ. SI now runs on
  the carry track under CI's track over the VDD rail and in a lane beside CI's, and its coupling to CI
  grew from 2.26 to 3.05 fF. The aim of logic no higher is not met.
- The CI input fell by the same route, because it no longer runs beside SE.
- The M and MB toggle rose by 7%. M and MB are now 0.48 um apart with 2.82 fF between them, where CE used
  to lie between them.

## 8x8 carry-save estimate

`elv_model census 8` runs every operand pair through the model's row rules and counts what the estimate
needs. Per product on average there are 4.00 adding rows and 32.0 adding slices, of which 10.8 sit at
SI CI A = 000 and draw almost nothing, 9.8 at 001, 4.4 at 100, 3.0 at 101, 1.9 at 111 and the rest below
1.3. The dormant rows pass 9.75 SI pulses and 3.95 CI pulses, and 6.63 adding slices see KI = 1.

study/energy_estimate.py weights each slice figure by its count. It also counts each adding slice with
KI = 1, whose CO passes the carry to the next row's CI through the mux on the neighbour's KO inverter,
at the next slice's CI input, because the bench holds KI at 0. For the M and MB lines and the A inputs
we take independent, uniformly random operands in sequence, so 4 MR bits change and 2 MD bits rise per
product (`--mr-toggles 4 --md-rises 2`), each over the 8 slices of its row or diagonal. A sensor-DSP
workload that holds one operand across products pays less of both.

| pJ per product | tt, first | tt, second | ss, first | ss, second |
|---|---|---|---|---|
| Adding-slice logic | 0.680 | 0.722 | 0.543 | 0.577 |
| CE and SE lines | 0.847 | 0.578 | 0.682 | 0.464 |
| Bypass pulses | 0.202 | 0.209 | 0.163 | 0.169 |
| Carry into the next row | 0.086 | 0.072 | 0.069 | 0.058 |
| Without M, MB and A | 1.814 | 1.581 | 1.457 | 1.268 |
| M and MB, 4 MR bit changes | 0.456 | 0.489 | 0.368 | 0.395 |
| A, 2 rising MD bits | 0.107 | 0.113 | 0.085 | 0.090 |
| Carry-save array | 2.378 | 2.184 | 1.911 | 1.753 |

The first layout's 1.81 pJ at tt without M, MB and A matches the 1.82 pJ that the issue derived from its
own figures. The second layout saves 8% in all. The lines save 0.27 pJ, and the logic, the M and MB lines
and the A inputs give back 0.08 pJ of it.

## Where the rest of the 0.80 pJ must come from

The aim is 0.80 pJ for the whole 8x8 with its wiring, and the carry-save part alone is 2.2 pJ at tt with
random operands, 2.7 times the aim. The CRA (13 full adders with activity monitors), the eight row timers
and their buffers, the CRA controller, DONE and the wiring between rows all come on top, and the kit's
synthesised 8x8 spends 1.60 pJ with no wiring (kit and signoff notes, The kit's own multiplier). The
logic and the eval lines are the largest terms, and the M and MB lines follow.

- **Eval lines:** the lines cost 0.58 pJ per product at tt. Of the 14.3 fF that the hand check counts,
  3.9 fF are gates and the rest is Metal2 within one bit pitch. A 24-site slice would take a quarter off
  the wire, and CE and SE raised at the same time would not pay for the 2.17 fF between them.
- **Inputs:** SI and CI are about 8 fF each, mostly wire. Every SO and CO edge charges one, in adding and
  in bypassed rows. The SI-CI coupling of the second layout is the first thing to take out.
- **M and MB:** the two lines of a row swing in opposite directions, so the 2.82 fF between them counts
  twice. Tracks further apart, or one select line with its complement made in the slice, are the options
  to weigh. A workload that keeps MR for several products pays it less often.
- **Logic:** the 111 state costs twice the others, but it occurs 1.9 times per product. The 001 and 100
  states, 14 times per product, cost about 30 fJ each, of which the next slice's input is a third.

## Bypass chain and Tb

The bypass bench (benches/bypass.sp) runs chains of k = 1, 3 and 7 dormant slices, each after its own
adding slice and ended on one more slice, with 0.5 fF on every link for the Metal3 jog between rows.
Each length runs three patterns: SO and CO together, SO alone and CO alone. It measures from the adding
row's CE edge to the last SO or CO within 10% of its final level, rising from the CE rise and falling
from the CE fall, and keeps the worst pattern. On the second layout SO alone is the worst at every
corner, because the 3 fF between SI and CI inside each dormant slice then loads the moving line. On the
first, CO alone was the worst over seven rows, because CI ran beside SE. Figures from
`signoff sim signoff/elvimo.toml bypass --corner C` with the bench of commit 227d9a1.

| Corner | Layout | k = 1 (ns) | k = 3 (ns) | k = 7 (ns) |
|---|---|---|---|---|
| ss | first | 2.74 | 4.99 | 13.88 |
| ss | second | 2.89 | 5.44 | 13.98 |
| sf_cold | first | 2.26 | 3.81 | 9.55 |
| sf_cold | second | 2.36 | 4.09 | 9.90 |
| tt | second | 2.17 | 3.73 | 8.98 |

The chain is an RC ladder, so the settling grows faster than k. study/bypass_elmore.py compares the
seven-row chain with an Elmore sum from the pass pair's on-resistance and the extracted node
capacitance, and the measured chain is 1.17 to 1.21 times the estimate.

The ladder also holds back the rows above it. In the seven-row chain at ss the adding slice's own SO
settles 5.44 ns after CE, the first dormant row's 9.03 ns and the last 13.98 ns, where the same adding
slice with one dormant slice after it settles in 2.89 ns. The locked rows ts and tb judge each row's
own outputs against its own timer delay, with a margin of 0.1. The reader of the second layout worked
this through (design review 27): with Tc + Ts = 2.5 ns and Tb = 1.22 ns, MD=8 with MR=1 in the 4x4
gives a ts margin of -1.06 at ss, and MD=0x80 with MR=0x01 in the 8x8 gives -1.96. Meeting both rows
with the ladder would take Ts of about 4.9 ns and Tb of about 3.5 ns at ss in the 8x8, for every
product with dormant rows. A Tb sized for seven rows alone therefore does not meet the specification.

We decide on a restoring bypass: every slice drives its SO and CO through a restoring stage after the
mux, so that every row's outputs carry one link and Tb covers one row. A hand estimate of its cost takes
an inverter pair of minimum devices, about 2.6 fF more switched for each pulse it passes (3.7 fJ at tt),
and 36.8 such pulses per product from the census (16.4 sums and 6.6 carries at 1 in adding rows, 13.7
pulses in dormant rows), about 0.14 pJ per product, or 6% of the carry-save array. Restoring only
every second row would halve that and leave ladders of two. The slice change is not built in this issue
(``aim:bkfa:restoring_bypass`` in signoff/pending). It comes with elv_rowtmr, whose Tb must also be
checked at every signed corner, because the ladder slows less from tt to ss than a delay set by a long
nMOS does (design review 28).
