# elv_pipe2, the first routed block

elv_pipe2 is an 8-bit, two-stage micropipeline with a 4-phase bundled-data handshake that returns to
zero. It is the first block that OpenROAD places and routes with our row cells beside sg13g2_stdcell,
and it uses every row cell: elv_dly_l1, elv_dly_l4, elv_c2 and elv_c2r.

| Port | Direction | Meaning |
|---|---|---|
| RIN | input | request from the sender, rises with DIN settled |
| AIN | output | acknowledge to the sender, rises once the stage 1 latches have closed |
| DIN[7:0] | input | data, may change once AIN has risen |
| ROUT | output | request to the receiver |
| AOUT | input | acknowledge from the receiver |
| DOUT[7:0] | output | data, valid from the ROUT rise until ROUT falls |
| RESETN | input | active-low reset of both controllers, held low for at least 2 ns after power is good and until every request input is low |

## Handshake

Each stage has an elv_c2r controller whose inputs are the stage's request and the inverted acknowledge
of the next stage. Its output rises when a token arrives and the next stage is empty, and falls when
the request has returned to zero and the next stage holds the token. The controller output is the
stage's acknowledge backwards and, through the matched delay, its request forwards. An inverter turns
it into the enable of the stage's eight sg13g2_dlhq_1 latches, and that enable net is also the inverted
acknowledge that the stage before reads. The stage before therefore sees the acknowledge only after
the enable has fallen, so the hold of the latches needs no margin of its own. AIN is the stage 1
enable inverted once more, so the sender sees it only after the stage 1 latches have closed.

Both controllers are elv_c2r with RN on RESETN, because each of them holds state at idle (its inputs
disagree). Without the reset a power-up with the stage 1 controller at 0 and the stage 2 controller
at 1 would hand the receiver a request nobody sent. The join of the two stage 2 request branches is an
elv_c2 without reset, because both of its inputs are 0 at idle and drive it to 0. It gets there only
through the four elv_dly_l1 after ctl1 is reset, so RESETN must stay low for 2 ns after power is good.
One reader released it after 400 ps at ss, from the join at 1, and ROUT rose with no token sent
(design review 41).

## Latches

The latches are normally transparent: the enable is high while the controller is low. We chose this
because the simple controller's output is then the latch enable through one inverter, and because a
token runs through an empty pipeline while its request is still in the matched delays, so the latency
is the longer of the two and not their sum. The cost is that DIN changes ripple into empty stages,
which the sender makes at most once per token. Normally opaque latches would need a controller that
opens and then closes the latch around each token, with a matched delay for the opening as well.

## Matched delays

The request into each controller must arrive after the data has passed the latch before and the wire.
elv_dly delays only its rising edge, so the return to zero is short. We sized the chains on the matched
delay alone, T, against the kit latch's delay t that it covers, so that (T - t)/T stays near half at ss.
T is the rising delay of our cells from lib/ at a 50 ps ramp and 5 fF (doc/row_cells.md), and t comes
from the kit's slow and typical Liberty for dlhq_1, at 10 fF for a latch and with DOUT at the 50 fF that
the SDC allows.

| Path | Request | Data it covers | ss: T, t, margin | tt: T, t, margin |
|---|---|---|---|---|
| RIN to stage 1 | elv_dly_l1 | DIN wire and dlhq_1 setup | 484, 180 ps, 63% | 277, 118 ps, 57% |
| stage 1 to 2 | two elv_dly_l1 per nibble, joined in elv_c2 | dlhq_1 D to Q and wire | 968, 357 ps, 63% | 554, 238 ps, 57% |
| stage 2 to ROUT | one elv_dly_l4 per nibble, joined in an and3 | dlhq_1 D to Q into 50 fF | 1552, 534 ps, 66% | 850, 352 ps, 59% |

The controllers and the join add to each request on top of T. The output delay is the long member
because ROUT also carries the setup that the receiver needs over the channel wires outside the block.
The routed margins below, measured from the sender's edge, are larger still.

The routed block of the closing commit gives these figures from bundling.tcl, in ns from the sender's
edge, and passes the check at every corner:

| Corner | Stage 1 margin, (T - t)/T | Stage 2 | Output | Setup slack, stage 1 and 2 | ROUT fall to DOUT change |
|---|---|---|---|---|---|
| tt | 0.296, 99.9% | 1.076, 81.5% | 2.178, 78.3% | 0.567 and 1.376 | 0.192 |
| ss | 0.507, 100% | 1.926, 84.1% | 3.927, 80.9% | 0.980 and 2.429 | 0.300 |
| sf_cold | 0.334, 99.9% | 1.231, 77.1% | 2.436, 72.4% | 0.678 and 1.607 | 0.298 |

We checked the method once against a sum of Liberty table values, on the routed block of 07a2e48,
whose elv_dly had no MP3 yet. There, at ss, the stage 2 request from RIN ran through u_rin_dly
(465.3 ps), u_ctl1 (491.6), u_req2_lo_0 (410.1), u_req2_lo_1 (431.6) and the join (304.7): 2103.4 ps of
Liberty table values at the slews and effective loads that OpenSTA reports, and 1.2 ps of wire, 2104.6 ps
in all. The latest data, DIN[2] rising through u_lat1_2 (dlhq_1 D to Q 371.7 ps at a 100 ps slew and
13.3 fF), arrived at 372.9 ps with its wires, so (T - t)/T was 82.3%, as bundling.tcl printed (2.105, 0.373
and 82.3%). The routed elv_dly_l1 rose in 410 to 465 ps there, against 442 ps at a 50 ps ramp, because
its input slews were 100 to 183 ps.

The routed margins show that the stage 1 to 2 chain is not what keeps stage 2 bundled in this block,
because the request also runs through the input delay and ctl1 while the data runs through the open
stage 1 latch. The chains are kept at the sizes above, so that each stage is bundled on its own.

ROUT is the AND of the two branches and of the stage 2 controller itself, so it falls as soon as the
controller falls, about one gate ahead of the stage 2 latches reopening. DOUT therefore holds until
ROUT has fallen. The branch outputs fall within 250 ps at ss (doc/row_cells.md), well before the
receiver can lower AOUT and let the controller rise again through an inverter and elv_c2r, so a new ROUT
always waits for the full delay.

## Flow

`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=glue/config.mk` runs ORFS from the project root into
build/glue, on a 140 um die with a 100 um core, the least that the platform's power ring accepts.
ELV_LIBS points it at another folder of our Liberty files.

- keep.tcl marks every cell and net dont_touch before the floorplan's timing repair, so the flow neither
  resizes nor buffers nor removes a cell. Global connections are made first, because global_connect
  skips dont_touch instances.
- The flow uses the platform's own routing tracks. The row cells' pins are 0.21 um wide, so a Via1 fits
  anywhere on them. With the first layouts' 0.16 um pin lanes, B of elv_c2 had no access point in some
  rows (DRT-0073).
- The rows are filled with fill cells alone, because decap cells break rule M1.b.
- The SDC has no clock. It bounds the data wires from above and the rising requests from below, and
  disables the acknowledge arcs of the controllers, which close a loop through both stages. OpenSTA
  does not carry an unclocked arrival through a latch, so each data constraint covers one wire.

## Checks

`python3 glue/sim.py rtl` runs tb_elv_pipe2.sv in Icarus on elv_pipe2.v, with verilog/ for our cells and
the kit's Verilog, from each of the 8 power-up states of ctl1, ctl2 and the join. Each run sends 20
seeded tokens with random pauses, one in sixteen long, and the receiver checks them in order and
refuses a DOUT change while ROUT is high. The kit's cells have no delay, so our cells' specify delays
are what keeps each request behind its data. Icarus applies specify delays only with -gspecify, which
glue/sim.py passes. Without it our cells have no delay and the data races its request. The script then
runs four cases that must fail: no reset from the state with only ctl2 set, a receiver that lowers AOUT
before ROUT falls, a checker on the wrong seed, and the cells without their specify delays.
`python3 glue/sim.py routed` runs the same states on 6_final.v, first without delays on the kit cells
and then with SDF from OpenSTA and the routed SPEF at tt and ss.

`CORNER=ss sta -no_init -exit glue/bundling.tcl` checks the routed block with its SPEF at tt, ss or
sf_cold. For each stage it prints the latest data at the latches and the earliest request at the
controller, both from the sender's edge, and (T - t)/T, then the latch setup slacks and the gap from the
ROUT fall to the first DOUT change. After printing them all it exits 1 when a stage's (T - t)/T is under
10%, a setup slack is under 0 or DOUT can change before ROUT has fallen. A missing or garbled file, a cell
without Liberty, a SPEF that misses a driver, a missing pin or route and an unknown corner end it at once
with exit 1. The script finds each matched delay as the routes of gates and wires from a controller to a
join input, so it times a netlist with other delay chains. A join rises on its last input, so its
earliest rise is the latest of its inputs' earliest arrivals. The kit has no sf Liberty, so at sf_cold
its slow 1.08 V Liberty stands in for the kit's cells, and the output names it. We have not
characterised the kit's cells at sf_cold, so the sf_cold figures mix our own corner with the kit's slow
one.

The decision procs also judge figures given in a file, in plain tclsh (`FIGURES=file tclsh
glue/bundling.tcl`). tests/test_bundling.py runs them on each limit and just under it and on either order
of the worst-of choices, then the routed block at the three corners and bad inputs. It also routes a copy
with tests/faults/pipe2_short_request.patch (one elv_dly_l1 a branch) through ORFS, beside the clean block
of `make glue`. The
check passes the planted copy, with (T - t)/T of 69 to 78% at stage 2 on the routed block of 07a2e48, because the stage 2 request also
runs through the input delay and ctl1, while the data has run through the open stage 1 latch since RIN
rose. That test is therefore an expected failure.
