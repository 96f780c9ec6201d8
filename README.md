# column-tally

column-tally is a hard macro on IHP SG13G2, built from sg13_lv devices only. It holds one 16-row
current-mode compute-in-memory column and turns a binary multiply-accumulate of 16 stored weights and
16 activations into a 7-bit count, 4 counts per active cell, every 12.8 us from a 10 MHz clock. It runs
at 1.08 to 1.32 V and 0 to 70 C.

Each row stores its weight in a 6T latch and has a two-device read port. A row whose activation is 1
raises its read wordline to RWLH, a level copied from a replica read port that carries the 100 nA bench
current, so every active cell that stores a 1 sinks one unit current from the bitline. The read-out is the
mismatch-tolerant wide-bandwidth current mirror (flipped-follower form): the bitline is held by a small
feedback device Mf, while the gate capacitance of the large matched pair M1-M2 sits off the input. A dual
slope conversion charges an 8 pF cap_cmim with the column current for 16 cycles and discharges it with
four unit currents from an NMOS copy of the mirror while the count runs. A StrongARM latch ends the count,
so capacitance and clock period cancel.

```
IREF --> rwl_bias --RWLH--+--> rwl_driver x16 --RWL[15:0]--> cim_cell x16 --RBL--+
           | RWLREF       |                                                      |
           v              +--> ref_bank: 4 units on RBLR, 1 pedestal unit on RBL-+
     mirror_bias                                          |                      |
     VBP, VBN                                             v                      v
                  mirror_core:   PMOS reference mirror        PMOS column mirror + trim
                                          | 4 units                    | N+1 units (CHG)
                                          v                            v
                                 NMOS mirror ----(DIS)---------->  INT, 8 pF cap_cmim
                                                                       |  reset to VRST (RST)
     vr_ref: VR = 0.32 VDDA; VRST and VDMP, two buffers of VR            |
                                                VR -----------> comparator --> tally_ctrl --> COUNT[6:0]
```

## Results

Every figure comes from the CI run of `.ci/run` on a clean clone of commit 110e38e with an empty HOME;
the runs on commits e332caa, edc2338 and 7723d07 gave the same figures in every printed digit.
The drawn core, mirror_core, is simulated in every bench as Magic extracts it (with its parallel
fingers merged), and the other blocks are schematics with estimated wire loads. Each figure says
whether it comes from the transistors (extracted core and schematics, with tally_ctrl in Icarus for
whole-column runs), from the real-number model, or from the logic alone. `signoff run
signoff/column_tally.toml` ended SIGNOFF OPEN: every one of the 21 rows passed, and the one open item
is the fault nmos_damping_left_out, which is on `signoff/pending`. `signoff run
signoff/mirror_core.toml` ended SIGNOFF PASS.

| Row | Limit | Figure | Source | Where | Run | State |
|---|---|---|---|---|---|---|
| function_typical | 0 MAC errors | 0 in 4 VALID frames | transistors | tt_27C_1v20 | conversion | met |
| function | 0 MAC errors | 0 at each corner | transistors | all five corners | conversion | met |
| count_zero | at most 1 count | 1 count | transistors | ff_70C_1v32 | conversion | met |
| power | at most 16 uW | 12.2 uW | transistors | tt_27C_1v20 | conversion | met |
| energy (stretch) | at most 80 pJ | 156.1 pJ | transistors | tt_27C_1v20 | conversion | stretch, not met |
| inl | at most 0.5 cells | 0.25 cells at tt, ss, sf and fs, 0 at ff (model); 0.25 cells at tt (transistors, code 11) | model, and transistors at tt | all five corners | sweep | met |
| inl_stretch (stretch) | at most 0.25 cells | as inl | model, and transistors at tt | all five corners | sweep | met |
| model_agreement | at most 1 count | 1 count (six of the 17 counts differ by one, at code 11) | model against transistors | tt_27C_1v20 | sweep | met |
| gain_error | at most 3% | 0% in five samples, 1.56% in five | transistors | tt_27C_1v20, 10 samples | trim | met |
| ratio_sigma | at most 0.02 | 0.0139 | transistors | tt_27C_1v20, 30 samples | ratio | met |
| drift | at most 2% | at most 0.98% (ff_70C_1v32), least 0.42% | transistors | all five corners | drift | met |
| settle | at most 200 ns | 126.5 ns | transistors | ss_0C_1v08 | settle | met |
| stability | at least 45 deg | 67.5 (tt), 68.4 (ss), 65.6 (ff), 68.0 (sf), 67.0 (fs) deg; the least is the RWLH buffer with 16 wordlines on at ff, elsewhere the NMOS mirror at 4 units | transistors | all five corners | stability | met |
| logic_bench | 0 failures | 0 in 99,037 checks over 182 frames, reset test included | logic with the model, Icarus | | logic | met |
| logic_setup_slack | at least 0 ns | 7.82 ns (slow corner) | routed logic | slow and fast, 5% derate | flow | met |
| logic_hold_slack | at least 0 ns | 0.103 ns (fast corner) | routed logic | slow and fast, 5% derate | flow | met |
| logic_route_violations | 0 | 0 (router and the kit's KLayout DRC) | routed logic | | flow | met |
| latchup_rule | 0 violations | 0 | core GDS | | rules | met |
| wide_metal_rule | 0 violations | 0 | core GDS | | rules | met |
| compliance_headroom (own row) | at least 0 mV | 5.9 mV at ff_70C_1v32 with 1.08 V, the least of every corner at 1.08 and 1.32 V | transistors | all five corners | compliance | met |
| rwlh_offset (own row) | at most 6 mV in every sample | 2.68 mV | rwl_bias schematic | tt_27C_1v20, 30 samples | rwlh_offset | met |
| rwlh_offset_sigma (own row) | at most 2 mV | 1.01 mV | rwl_bias schematic | tt_27C_1v20, 30 samples | rwlh_offset | met |
| settle_hot_low_supply (own row) | at most 200 ns | 130.2 ns | transistors | ff_70C_1v32 at 1.08 V | settle | met |

The drawn core's own configuration holds it to zero DRC errors in the kit's KLayout deck, an LVS match
against `cells/mirror_core.spice` (56 devices and 12 ports), and the row column_ratio_17 on the
extracted core alone: 0.9959 (ss), 1.0004 (tt) and 1.0044 (ff) against a band of 0.99 to 1.01, the
same as the schematic to the printed digit. The core is 108 um by 75 um (8,119 um2).

Planted faults. nmos_damping_on_d_node is caught by the stability row (21.4 degrees at ss_0C_1v08),
pending_write_dropped by the logic bench (82 failures), and m2_finger_on_m1_side by LVS of the core.
nmos_damping_left_out is no longer caught: on the extracted core the NMOS loop keeps 45.5 degrees at
ss_0C_1v08 without its damping capacitor, because of the input's own wiring, so the fault is listed
in `signoff/pending` (design notes). pedestal_switch_off, the fault that moves a figure of the model,
runs only under `signoff run --release`, because it reruns the transistors' sweep at tt. `signoff run
signoff/column_tally.toml --release` on commit e332caa caught it by the inl row at every corner (0.74
to 1 cell against 0.5), passed all 21 rows, and failed only on nmos_damping_left_out; it took 138
core-minutes and 29 minutes of wall time. Each block's shortest bench at
the crossings of the ranges is in `doc/crossings.rst`, from the schematic before the core was drawn.

CPU time. The CI run on 110e38e took 6,419 s of user and 54 s of system time, 108 core-minutes
against the budget of 120, and 15.9 minutes of wall time on 8 cores. The same runs do not always take
the same CPU on this machine: the runs on e332caa (whose sweep still trimmed the transistors),
edc2338 and 7723d07 took 111, 120 and 118 core-minutes, so the budget is met with little to spare. Of
the run on 110e38e, the trim bench over 10 samples took 2,582 s of ngspice CPU, the sweep bench 1,491 s
(its block runs about 60 s a corner, the model's own sweep under a second), and the flow about 180 s. A
frame costs what its counting cycles cost: the conversion bench's power-up wait and four frames took
261 s of one core at tt_27C_1v20 (57 s a frame, `signoff sim` with one core, on commit 25443ab), and
the sweep's run of 16 to 11 cells, 6.3 frames of long counts, took 527 s (84 s a frame). The 60 s
budget is therefore met on the conversion bench's mix of frames and missed by frames that count 40 or
more. The longest serial chain, the sweep's block runs, model and run of 16 to 11 cells, took 11
minutes of wall time.

## Tools

The project needs these tools on PATH: ngspice with its XSPICE code models and the Icarus shim for
d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with its flow scripts in `$FLOW_HOME`,
KLayout, Magic and Netgen, Python 3 with numpy, pytest, gdstk and the klayout module, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff` runs every
bench at the locked corners and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the list
in `signoff/pending`.

## Commands

Run one conversion of the whole column at the typical corner, which prints each frame's count (the
power-up wait and four frames, about 4.5 minutes of one core):

    make conversion

Run the tests (the RTL bench and the logic bench around the model in Icarus, synthesis of the logic,
the model, the trim procedure, the layout rules and the measurements); the benches' own counts of
checks are printed at the end:

    make test

Draw the core into `build/gds/mirror_core.gds` (`layout/mirror_core.py`, a few seconds; the kit's
cap_cmim PCells come from KLayout), extract it into the netlist that the column's benches simulate
(`signoff extract`, then `tools/layout/merge_fingers.py`), and redraw its picture in `doc/`:

    make layout
    make extracted
    make layout-png

Run the logic's OpenROAD flow (about 3 minutes of one core; its work stays in `build/flow/`), and draw
the datasheet's curves from the run folders of the last `make signoff` (installs matplotlib):

    make flow
    make plots

`make signoff` runs the whole sign-off of both configurations, as CI does after the tests (`.ci/run`). `make crossings` runs
each block's shortest bench at the crossings of the ranges that the locked corners leave out and writes
`doc/crossings.rst`; it is not part of CI.

## Pins and timing

The pins, the conversion's cycles, the trim and the model are described in `doc/datasheet.rst`, the
user guide of the macro.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the leaf blocks, one hand-written SPICE subcircuit a file; vr_buffer is the follower that vr_ref holds twice |
| `layout/` | the gdstk script that draws mirror_core |
| `flow/` | the stock OpenROAD flow of tally_ctrl on sg13g2_stdcell, its configuration and constraints |
| `netlists/` | the column and macro netlists with estimated wire loads, typed out by `make_netlists.py` |
| `rtl/` | tally_ctrl in SystemVerilog, and the macro's real-number model (column_model, column_tally_model) |
| `benches/` | ngspice decks and the command benches that signoff runs; the logic bench around the model in `benches/logic/` |
| `column_tally/` | the trim procedure, the stimulus of whole-column runs and the measurements |
| `tools/sizing/` | gm/ID and delay tables from ngspice sweeps, written into `build/sizing/` |
| `tools/crossings/` | the crossings configuration and the script that writes `doc/crossings.rst` |
| `tools/layout/` | the script that draws a picture of a GDS with the kit's colours |
| `tests/` | pytest tests, the RTL bench in `tests/logic`, test inputs in `tests/cases`, planted faults in `tests/faults` |
| `signoff/` | the sign-off configurations (the column, and the drawn core of kind analog), the locked limits and the list of open items |
| `doc/` | the datasheet, the design review, the design notes and the sizing note |
