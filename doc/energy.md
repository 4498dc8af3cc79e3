# Energy of the carry-save array

The array's energy per product is spent in three places: the logic of every adding slice, the CE and SE
lines of every adding row, and the bypass muxes of the dormant rows, which pass each SI or CI pulse on
through a transmission gate. We measure all three on one extracted elv_bkfa and weight them by how often
each occurs over the 65,536 products of the 8x8 array.

## How we measure

The bkfa_energy bench (benches/bkfa_energy.sp) runs one adding slice through the eight states of SI, CI
and A with KI = 0. Each cycle is what a row sees: the inputs rise from 0, CE rises, SE follows 1 ns later,
CE falls first and SE after it, and the inputs return to 0. The slice has a supply of its own, and its
energy is VDD times the charge drawn from that supply over the cycle. SO, CO and KO are loaded by further
elv_bkfa instances on another supply, so the next slice's input charge is counted and its internal
energy is not. The line energy is VDD times the charge that the CE and SE sources deliver from the start
of their rise to the start of their fall, which is C VDD^2 for a plain capacitor.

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

Both layouts were run with the bench of commit 859cb76. The first layout is the 33-site elv_bkfa of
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

- The lines fell to 68% of the first layout's, short of the aim of half. CE and SE now lie 0.335 um from
  their neighbours instead of 0.21, and CI no longer runs between SE and MB. The CE-SE coupling (2.17 fF)
  is now the largest capacitor on either line, and it lands on SE.
- The logic rose by 4% on average. The states with a single input at 1 (sum = 1) rose most, by 2 to
  4 fJ, because the next slice's SI input, which SO charges, grew from 10.1 to 12.0 fJ. SI now runs on
  the carry track under CI's track over the VDD rail and in a lane beside CI's, and its coupling to CI
  grew from 2.26 to 3.05 fF. The aim of logic no higher is not met.
- The CI input fell by the same route, because it no longer runs beside SE.

## 8x8 carry-save estimate

`elv_model census 8` runs every operand pair through the model's row rules and counts what the estimate
needs. Per product on average there are 4.00 adding rows and 32.0 adding slices, of which 10.8 sit at
SI CI A = 000 and draw almost nothing, 9.8 at 001, 4.4 at 100, 3.0 at 101, 1.9 at 111 and the rest below
1.3. The dormant rows pass 9.75 SI pulses and 3.95 CI pulses, and 6.63 adding slices see KI = 1.

study/energy_estimate.py weights each slice figure by its count. It also counts each adding slice with
KI = 1, whose CO passes the carry to the next row's CI through the mux on the neighbour's KO inverter,
at the next slice's CI input, because the bench holds KI at 0.

| pJ per product | tt, first | tt, second | ss, first | ss, second |
|---|---|---|---|---|
| Adding-slice logic | 0.680 | 0.722 | 0.543 | 0.577 |
| CE and SE lines | 0.847 | 0.578 | 0.682 | 0.464 |
| Bypass pulses | 0.202 | 0.209 | 0.163 | 0.169 |
| Carry into the next row | 0.086 | 0.072 | 0.069 | 0.058 |
| Carry-save array | 1.814 | 1.581 | 1.457 | 1.268 |

The first layout's 1.81 pJ at tt matches the 1.82 pJ that the issue derived from its own figures. The
second layout saves 13%, all of it on the lines.

## Where the rest of the 0.80 pJ must come from

The aim is 0.80 pJ for the whole 8x8 with its wiring, and the carry-save part alone is twice that. The CRA
(13 full adders with activity monitors), the eight row timers with their M and MB buffers, the CRA
controller, DONE and the wiring between rows all come on top, and the kit's synthesised 8x8 spends
1.60 pJ with no wiring (kit and signoff notes, The kit's own multiplier). The lines are still the largest
single term after the logic.

- **Eval lines:** the lines cost 0.58 pJ per product at tt. Of the 14.3 fF that the hand check counts,
  3.9 fF are gates and the rest is Metal2 within one bit pitch. A 24-site slice would take a quarter of
  the wire, and CE and SE raised at the same time would not pay for the 2.17 fF between them.
- **Inputs:** SI and CI are 8 to 10 fF each, mostly wire. Every SO and CO edge charges one, in adding and
  in bypassed rows. The SI-CI coupling of the second layout is the first thing to take out.
- **Logic:** the 111 state costs twice the others, but it occurs 1.9 times per product. The 001 and 100
  states, 14 times per product, cost about 30 fJ each, of which the next slice's input is a third.

## Bypass chain and Tb

The bypass bench (benches/bypass.sp) runs three chains of k = 1, 3 and 7 dormant slices, each after its
own adding slice and ended on one more slice, with 0.5 fF on every link for the Metal3 jog between rows.
It measures from the adding row's CE edge to the last SO and CO within 10% of their final level, rising
from the CE rise and falling from the CE fall. The rising edge is the later one at every corner.
Figures from `signoff sim signoff/elvimo.toml bypass --corner C` with the bench of commit bc669cc.

| Corner | Layout | k = 1 (ns) | k = 3 (ns) | k = 7 (ns) |
|---|---|---|---|---|
| ss | first | 2.60 | 4.31 | 10.43 |
| ss | second | 2.71 | 4.50 | 10.19 |
| sf_cold | first | 2.19 | 3.38 | 7.27 |
| sf_cold | second | 2.28 | 3.55 | 7.46 |
| tt | second | 2.12 | 3.30 | 6.80 |

The chain is an RC ladder, so the settling grows faster than k. study/bypass_elmore.py compares the
seven-row chain with an Elmore sum from the pass pair's on-resistance and the extracted node
capacitance, and the two agree within a factor of 0.83 to 0.87 at every corner.

A row timer that bypasses for Tb must satisfy Tc + Ts + k Tb >= t_settle(k) for every run of k dormant
rows after an adding row, so Tb >= max over k of (t_settle(k) - Tc - Ts) / k. Seven rows give the largest
figure. With Tc + Ts at 2.5 ns at ss, Tb must be at
least (10.19 - 2.5) / 7 = 1.10 ns at ss, and 1.22 ns to keep the margin of 0.1 that spec row tb asks.
Sizing Tb on three rows ((4.50 - 2.5) / 3 = 0.67 ns) would leave the seven-row case 3.0 ns short. The
2.5 ns for Tc + Ts is our assumption until elv_rowtmr exists. It must at least cover the adding slice's
own outputs, which settle in 2.71 ns at ss with one dormant slice after them.

We size Tb for seven rows. A restoring stage every few rows, or a restoring mux, would keep the load of
each pass gate to one link and so slow the growth with k, but it adds an inverter's switching to the
pulses it passes, 13.7 per product in the dormant rows alone, to save latency. The cost of the choice is latency, about 1.2 ns
per dormant row at ss, or 4.8 ns for the average of four dormant rows. elv_rowtmr takes Tb from this
table, and the row and mul4 benches check it through spec rows tb and row_tc.
