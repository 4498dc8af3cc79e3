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
| RESETN | input | active-low reset of both controllers, held low until every request input is low |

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
elv_c2 without reset, because both of its inputs are 0 at idle and drive it to 0.

## Latches

The latches are normally transparent: the enable is high while the controller is low. We chose this
because the simple controller's output is then the latch enable through one inverter, and because a
token runs through an empty pipeline while its request is still in the matched delays, so the latency
is the longer of the two and not their sum. The cost is that DIN changes ripple into empty stages,
which the sender makes at most once per token. Normally opaque latches would need a controller that
opens and then closes the latch around each token, with a matched delay for the opening as well.

## Matched delays

The request into each controller must arrive after the data has passed the latch before and the wire.
elv_dly delays only its rising edge, so the return to zero is short. Each figure below is measured from
the edge that launches both the data and the request, at 5 fF for our cells and 10 fF for a latch, with
DOUT at the 50 fF that the SDC allows.

| Path | Request | Data it covers | ss: request, data, margin | tt: request, data, margin |
|---|---|---|---|---|
| RIN to stage 1 | elv_dly_l1 | DIN wire and dlhq_1 setup | 363, 180 ps, 50% | 214, 118 ps, 45% |
| stage 1 to 2 | two elv_dly_l1 per nibble, joined in elv_c2 | dlhq_1 D to Q and wire | 726, 357 ps, 51% | 428, 238 ps, 44% |
| stage 2 to ROUT | one elv_dly_l4 per nibble, joined in an and3 | dlhq_1 D to Q into 50 fF | 1212, 534 ps, 56% | 677, 352 ps, 48% |

The margin is (T - t)/T with T the matched delay alone, from the schematic delays of our cells and the
kit's slow and typical Liberty for dlhq_1. The controllers and the join add another 530 ps at ss
(elv_c2r 306 ps and elv_c2 226 ps rising, from ngspice on their CDL at 5 fF) on top of T. The output delay is the long member because ROUT also carries the setup that
the receiver needs over the channel wires outside the block.

ROUT is the AND of the two branches and of the stage 2 controller itself, so it falls as soon as the
controller falls, about one gate ahead of the stage 2 latches reopening. DOUT therefore holds until
ROUT has fallen. The branch outputs fall within 177 ps at ss, well before the receiver can lower AOUT
and let the controller rise again (an and3, an inverter and elv_c2r's 306 ps at least), so a new ROUT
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
are what keeps each request behind its data. The script then runs four cases that must fail: no reset
from the state with only ctl2 set, a receiver that lowers AOUT before ROUT falls, a checker on the wrong
seed, and the cells without their specify delays. `python3 glue/sim.py routed` runs the same states on
6_final.v, first without delays on the kit cells and then with SDF from OpenSTA and the routed SPEF at
tt and ss.

`CORNER=ss sta -no_init -exit glue/bundling.tcl` prints, for each stage of the routed block with its
SPEF, the latest data at the latches, the earliest request at the controller and the margin, with the
latch setup slack and the gap between the ROUT fall and the first DOUT change. The figures are
reported, not judged.
