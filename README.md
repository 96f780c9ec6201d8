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

Figures on the schematic, each from `signoff sim signoff/column_tally.toml BENCH` at the corner or
mismatch samples named, one bench at a time, while the column was built. The conversion figures come
from the final netlists; the sweep and trim benches ran before the 1 TOhm node shunt of the design
notes was added, and the stability, drift, settle and compliance benches do not use the whole-column
decks. The whole sign-off is run by `.ci/run`. A row marked open is in `signoff/pending`, with its
reason.

| Row | Limit | Figure | Where | Run | State |
|---|---|---|---|---|---|
| function_typical | 0 MAC errors | 0 errors in 4 VALID frames | tt_27C_1v20 | conversion | met |
| function | 0 MAC errors | 0 at each corner (COUNT 63 to 64 for 16 cells, 32 to 33 for 8) | all five corners | conversion | met |
| count_zero | at most 1 count | 1 count | ff_70C_1v32 | conversion | met |
| power | at most 16 uW | 12.0 uW | tt_27C_1v20 | conversion | met |
| energy (stretch) | at most 80 pJ | 153.7 pJ | tt_27C_1v20 | conversion | stretch, not met |
| inl | at most 0.5 cells | 0.25 cells (trim code 10) | tt_27C_1v20 | sweep | met at tt in `signoff sim`; in the CI run one of the sweep's runs stopped on a timestep error (design notes); open at the other corners (model) |
| inl_stretch (stretch) | at most 0.25 cells | 0.25 cells | tt_27C_1v20 | sweep | met at tt |
| gain_error | at most 3% | 0 to 1.56% in nine samples, 15.6% in sample 7 | tt_27C_1v20, 10 samples | trim | open |
| ratio_sigma | at most 0.02 | 0.0126 | tt_27C_1v20, 30 samples | ratio | met |
| drift | at most 2% | 0.36 (tt), 0.43 (ss), 1.09 (ff), 0.47 (sf), 0.38 (fs) % | all five corners | drift | met |
| settle | at most 200 ns | 99.5 ns | ss_0C_1v08 | settle | met |
| stability | at least 45 deg | 55.4 (tt), 59.0 (ss), 52.6 (ff), 57.1 (sf), 56.2 (fs) deg; least is the RWLH buffer with no wordline on | all five corners | stability | met |
| compliance_headroom (own row) | at least 0 mV | 115.6 (tt), 55.4 (ss), 171.2 (ff), 53.4 (sf), 54.9 (fs) mV | all five corners | compliance | met |
| model_agreement | at most 1 count | none: no model | tt_27C_1v20 | sweep | open |
| logic_bench | 0 failures | none: no model bench (the RTL bench passes its 69 checks in `make test`) | | | open |
| logic_setup_slack, logic_hold_slack, logic_route_violations | 0 ns, 0 ns, 0 | none: no flow | | | open |
| latchup_rule, wide_metal_rule | | none: no layout | | | open |

CPU time: one 12.8 us conversion of the whole column took 101 s of one core at tt_27C_1v20 (the
conversion bench's five frames took 506 s of user time, with the other four corners running beside it
on 8 cores), over the budget of 90 s; an earlier run of the same bench with two runs beside it took
79 s a frame. The sweep bench at tt took 4271 s of user time (two trim readings and 17 conversions of
two frames, 28.5 minutes of wall time), and the trim bench over 10 samples 5948 s (21.7 minutes). The
longest single ngspice run, the conversion bench's five frames, took about 8.5 minutes. The whole CI
run (`.ci/run` on a clean clone with an empty HOME, on the commit before the one that added these
CI figures) took 12,920 s of user time, 215 core-minutes against the budget of 240, and 30.5 minutes
of wall time on 8 cores; its sign-off ended SIGNOFF OPEN, with the same figures as the table and the
planted fault caught by the stability row (0.44 degrees at ss_0C_1v08).

## Tools

The project needs these tools on PATH: ngspice with its XSPICE code models and the Icarus shim for
d_cosim, Icarus Verilog, Yosys with read_slang, Python 3 with numpy and pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff` runs every bench at the
locked corners and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the list in `signoff/pending`.

## Commands

Run one conversion of the whole column at the typical corner, which prints each frame's count (the
power-up wait and four frames, about 4.5 minutes of one core):

    make conversion

Run the tests (the logic bench in Icarus, synthesis of the logic, the trim procedure and the
measurements):

    make test

`make signoff` runs the whole sign-off, as CI does after the tests (`.ci/run`). `make crossings` runs
each block's shortest bench at the crossings of the ranges that the locked corners leave out and writes
`doc/crossings.rst`; it is not part of CI.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VDD, VSS | supply | analog and logic supplies, 1.08 to 1.32 V, tied to one voltage (within 10 mV), common ground |
| IREF | analog in | 100 nA sourced into the pin, 95 to 105 nA |
| CLK | in | 10 MHz clock |
| RST_N | in | asynchronous reset, active low; hold it low for 25 us after the supplies are up, so VR has settled, and the macro then waits 80 cycles with INT held at VRST |
| START | in | starts a frame at the next rising edge once the power-up wait has ended; held high, frames run back to back |
| ACT[15:0] | in | activations, sampled at cycle 0 |
| WEN, WADDR[3:0], WDATA | in | weight write, queued for each row and applied while the wordlines are off, also in the power-up wait |
| TRIM[3:0] | in | gain trim, sampled at cycle 0; code c gives a mirror ratio of 0.92 + 0.01 c |
| COUNT[6:0] | out | result: 4 counts per active cell that stores a 1 |
| VALID | out | one-cycle strobe at cycle 127 of every frame, with a new COUNT |
| OVF | out | INT never crossed VR; COUNT is held at 127 |
| BUSY | out | high while RST_N is low, through the power-up wait, and while a frame runs |

## Conversion

| Cycles | Phase | What happens |
|---|---|---|
| 80 cycles after RST_N rises | power-up wait | RST holds INT at VRST, wordlines off, START ignored, BUSY high, writes applied one row every two cycles; with START high the first frame begins at the 81st rising edge and is VALID |
| 0 to 15 | settle | ACT and TRIM sampled, wordlines on, INT reset to VRST, column output on its dump node VDMP |
| 16 to 31 | integrate | CHG steers the column output onto INT for exactly 16 cycles |
| 32 on | count | wordlines off, DIS steers the NMOS mirror onto INT, the comparator decides at each falling edge, the counter counts rising edges while INT is above VR |
| first edge after the crossing | stop | DIS returns the NMOS output to its dump node, the counter stops, RST holds INT at VRST until cycle 16 of the next frame |
| 127 | result | COUNT (the counter less the pedestal's 4, floored at 0), VALID and OVF update |

A weight written in the settle or integrate phase waits for cycle 32. Every row keeps its own pending
bit, so all 16 rows can be written during one frame; one row is written every two cycles.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the leaf blocks, one hand-written SPICE subcircuit a file; vr_buffer is the follower that vr_ref holds twice |
| `netlists/` | the column and macro netlists with estimated wire loads, typed out by `make_netlists.py` |
| `rtl/` | tally_ctrl in SystemVerilog |
| `benches/` | ngspice decks and the command benches that signoff runs |
| `column_tally/` | the trim procedure, the stimulus of whole-column runs and the measurements |
| `tools/sizing/` | gm/ID and delay tables from ngspice sweeps, written into `build/sizing/` |
| `tools/crossings/` | the crossings configuration and the script that writes `doc/crossings.rst` |
| `tests/` | pytest tests, the RTL bench in `tests/logic`, test inputs in `tests/cases`, planted faults in `tests/faults` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | the datasheet, the design review, the design notes and the sizing note |
