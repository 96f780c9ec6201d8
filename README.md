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
so capacitance and clock period cancel. The latch compares INT with VREF, a second 8 pF capacitor that
the reset switch sets to the same level as INT, so the reset buffer's offset leaves the count.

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
            VREF, 8 pF, reset to VRST with INT (RST) -----------> comparator --> tally_ctrl --> COUNT[6:0]
```

## Results

Every figure comes from the CI run of `.ci/run` on a clean clone of commit 9e65dea with an empty
HOME. The drawn core, mirror_core, is simulated in every bench as Magic extracts it (with its
parallel fingers merged), and the other blocks are schematics with estimated wire loads. Each figure
says whether it comes from the transistors (extracted core and schematics, with tally_ctrl in Icarus
for whole-column runs), from schematics alone, from the real-number model, or from the logic alone.
`signoff run signoff/column_tally.toml` ended SIGNOFF PASS: all 29 rows passed and all four planted
faults were caught. The energy row is a stretch, which signoff prints but does not judge; it is not
met and stands in `signoff/pending` as a row of the project's own. `signoff run
signoff/mirror_core.toml` ended SIGNOFF PASS. The run took more CPU than the budget of 120
core-minutes (CPU time, below), which also stands in `signoff/pending`.

| Row | Limit | Figure | Source | Where | Run | State |
|---|---|---|---|---|---|---|
| function_typical | 0 MAC errors | 0 in 4 VALID frames | transistors | tt_27C_1v20 | conversion | met |
| function | 0 MAC errors | 0 at each corner | transistors | all five corners | conversion | met |
| count_zero | at most 1 count | 1 count (1.36 to a fraction) | transistors | ff_70C_1v32 | conversion | met |
| power | at most 16 uW | 13.5 uW | transistors | tt_27C_1v20 | conversion | met |
| energy (stretch) | at most 80 pJ | 172.4 pJ | transistors | tt_27C_1v20 | conversion | stretch, not met (`signoff/pending`) |
| inl | at most 0.5 cells | 0.25 cells at tt, ss, sf and fs, 0 at ff | model | all five corners | sweep | met |
| inl_stretch (stretch) | at most 0.25 cells | as inl | model | all five corners | sweep | met |
| inl_transistors | at most 0.5 cells | 0.381 cells at code 6 | transistors | tt_27C_1v20 | transistor_sweep | met |
| model_agreement | at most 1 count | 1 count (five of the 17 counts differ by one, at code 6) | model against transistors | tt_27C_1v20 | transistor_sweep | met |
| gain_error | at most 3% | 0% in seven samples, 1.56% in three | transistors | tt_27C_1v20, 10 samples | trim | met |
| ratio_sigma | at most 0.02 | 0.0164 | transistors | tt_27C_1v20, 30 samples | ratio | met |
| drift | at most 2% | at most 0.97% (ff_70C_1v32), least 0.41% | transistors | all five corners | drift | met |
| settle | at most 200 ns | 119.3 ns | transistors | ss_0C_1v08 | settle | met |
| stability | at least 45 deg | 60.68 (fs, VRST loop) to 61.47 deg | transistors | all five corners | stability | met |
| logic_bench | 0 failures | 0 in 184,665 checks over 347 frames, reset test included | logic with the model, Icarus | | logic | met |
| logic_setup_slack | at least 0 ns | 7.82 ns (slow corner) | routed logic | slow and fast, 5% derate | flow | met |
| logic_hold_slack | at least 0 ns | 0.103 ns (fast corner) | routed logic | slow and fast, 5% derate | flow | met |
| logic_route_violations | 0 | 0 (router and the kit's KLayout DRC) | routed logic | | flow | met |
| latchup_rule | 0 violations | 0 | core GDS | | rules | met |
| wide_metal_rule | 0 violations | 0 | core GDS | | rules | met |
| trim_centre (own row) | mean 0.998 to 1.024 | 1.0203 (slopes 64 to 67 counts at code 8) | transistors | tt_27C_1v20, 10 samples | trim | met |
| trim_spread (own row) | mean -/+ 3 sigma inside 0.935 to 1.087 | 0.9817 to 1.0589 | transistors | tt_27C_1v20, 10 samples | trim | met |
| trim_code_inside (own row) | code 1 to 14 in each sample | 4 to 8 | transistors | tt_27C_1v20, 10 samples | trim | met |
| model_code_inside (own row) | code 1 to 14 at each corner | 5 (ss, sf), 6 (tt, fs), 8 (ff) | model | all five corners | sweep | met |
| compliance_headroom (own row) | at least 0 mV | 5.93 mV at ff_70C_1v32 with 1.08 V, the least of every corner at 1.08 and 1.32 V | transistors | all five corners | compliance | met |
| rwlh_offset (own row) | at most 6 mV in every sample | 2.68 mV | rwl_bias schematic | tt_27C_1v20, 30 samples | rwlh_offset | met |
| rwlh_offset_sigma (own row) | at most 2 mV | 1.01 mV | rwl_bias schematic | tt_27C_1v20, 30 samples | rwlh_offset | met |
| reset_offset (own row) | at most 0.5 mV in every sample | 0.0035 mV | vr_ref, integrator and comparator schematics | tt_27C_1v20, 40 samples | zero_offset | met |
| zero_shift (own row) | -0.45 to +0.45 counts in every sample | -0.300 to +0.165 counts | vr_ref, integrator and comparator schematics | tt_27C_1v20, 40 samples | zero_offset | met |
| zero_spread (own row) | at most 0.15 count one sigma | 0.109 count | vr_ref, integrator and comparator schematics | tt_27C_1v20, 40 samples | zero_offset | met |
| settle_hot_low_supply (own row) | at most 200 ns | 124.5 ns | transistors | ff_70C_1v32 at 1.08 V | settle | met |

The power row is set at tt_27C_1v20; the conversion bench prints the power at every corner, and at
ff_70C_1v32 it reads 20.7 uW (9.70 uW at ss, 11.0 at sf, 10.6 at fs), above the 16 uW that the row
holds at tt.

The drawn core's own configuration holds it to zero DRC errors in the kit's KLayout deck, an LVS match
against `cells/mirror_core.spice` (56 devices and 12 ports), and the row column_ratio_17 on the
extracted core alone: 0.9959 (ss), 1.0004 (tt) and 1.0044 (ff) against a band of 0.99 to 1.01. The
core is 108 um by 75 um (8,119 um2).

Planted faults. In the run on 9e65dea, nmos_damping_on_d_node was caught by the stability row (17.7
degrees at ss_0C_1v08), nmos_damping_left_out by the same row (42.2 degrees at sf_0C_1v08, 2.8
degrees inside the limit), pending_write_dropped by the logic bench (183 failures), and
pedestal_switch_off, the fault that moves a figure of the model, by the inl row at every corner (0.75
to 1 cell against 0.5). m2_finger_on_m1_side is caught by LVS of the core.

Outside CI. Each block's shortest bench at the crossings of the ranges, on the extracted core with
one supply a line, is in `doc/crossings.rst`, with the whole column's power-up and first frame at
ss_0C with 1.20 and 1.32 V and at ff_70C with 1.08 V: 37 rows held and none failed, in 1,483 s of
CPU (`make crossings` on commit b88da61).
`make decode` trims each of the trim bench's ten mismatch samples at tt_27C_1v20 and converts 0 to
16 cells at its code on transistors: the ten parts trim to codes 4 to 8 and every count of every part
decodes to its MAC by the datasheet's rule (`doc/decode.rst`, run on commit 9e65dea beside its CI
run, 22,558 s of CPU).

CPU time. The CI run on 9e65dea took 10,338 s of user and 80 s of system time, 174 core-minutes, and
45.1 minutes of wall time on 8 cores, beside a `make decode` run of 8 jobs; in the same run the
sweep's block runs at tt_27C_1v20 took 115 s of CPU. That is over the budget of 120 core-minutes,
which stands in `signoff/pending`, and on a CI machine of 2 cores as fast as these the run would
need about 87 minutes of its 120. The zero_offset bench adds 239 s of CPU (40 samples, `signoff sim`
at tt_27C_1v20). The CPU of earlier runs and where it goes are in the design notes.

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
`doc/crossings.rst`; it is not part of CI. `make decode` trims each of the trim bench's ten mismatch
samples at tt_27C_1v20 with the production procedure, converts 0 to 16 cells at its code, decodes each
COUNT by the datasheet's rule and writes `doc/decode.rst` (95 minutes on 8 cores beside a CI run); it
is not part of CI.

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
| `tools/decode/` | the decode configuration and the script that writes `doc/decode.rst` |
| `tools/layout/` | the script that draws a picture of a GDS with the kit's colours |
| `tests/` | pytest tests, the RTL bench in `tests/logic`, test inputs in `tests/cases`, planted faults in `tests/faults` |
| `signoff/` | the sign-off configurations (the column, and the drawn core of kind analog), the locked limits and the list of open items |
| `doc/` | the datasheet, the design review, the design notes and the sizing note |
