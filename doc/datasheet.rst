column-tally datasheet
======================

column-tally is one 16-row current-mode compute-in-memory column for IHP SG13G2 (sg13_lv devices).
You write a 16-bit weight pattern through the write port, present 16 activations, and read back
a 7-bit count of 4 per active cell that stores a 1, once every 128 cycles of a 10 MHz clock
(12.8 us).

Operation
---------

Hold START high and the macro converts frame after frame. At cycle 0 it samples ACT and TRIM and
raises the read wordline of every active row. Each active cell that stores a 1 sinks one unit
current, a copy of IREF, from the bitline. The column mirror holds the bitline and copies the
bitline current plus one pedestal unit onto the 8 pF integrator for exactly 16 cycles. From cycle
32 the NMOS mirror discharges the integrator with 0.967 of the reference's four unit currents, which
makes up for the charge that the column output keeps, while the counter runs, and the
comparator stops the count at the first decision below VREF. RST holds INT and the comparator's
reference VREF together at VRST, a buffer of VR, from the stop until the next integration, so INT
starts each frame at the level that the comparator compares it with and the buffer's offset leaves
the count. At cycle 127 COUNT and VALID update. COUNT is the count less the pedestal's 4, floored
at 0.

After RST_N rises the macro waits 80 cycles with BUSY high and START ignored, while RST holds INT
and VREF at VRST, so the first frame is VALID. A pattern
written from the first cycle after reset is in place for the first frame, which is VALID.

The write port queues one write for each row, and a later write to a queued row replaces its data.
It applies the queued rows one every two cycles, and only while the wordlines are off: from cycle 32
to cycle 127, in the power-up wait and while idle. A write driven in cycle c (sampled by the rising
edge that ends cycle c) is applied in cycle c + 2 at the earliest, so a write that arrives in settle
or integrate waits for cycle 32. A write still queued when RST_N falls is lost.

With START held high and at most one burst starting in each frame, a burst of n writes on
consecutive cycles whose first write is driven in cycle c is in place for the next frame when
c + 2n is at most 127. A full 16-row burst must therefore start by cycle 95. After a burst that
starts later, the next frame converts each row of the burst with either its old or its new weight,
and the whole burst is in place for the frame after next. Gaps between frames only add time for
the writes.

Pins
----

=======================  ==========  ==========================================================================
Pin                      Direction   Description
=======================  ==========  ==========================================================================
VDDA, VDD, VSS           supply      analog and logic supplies, 1.08 to 1.32 V, tied to one voltage (within
                                     10 mV), common ground
IREF                     analog in   100 nA sourced into the pin, 95 to 105 nA
CLK                      in          10 MHz clock
RST_N                    in          asynchronous reset, active low; hold it low for 25 us after the supplies
                                     are up, so INT and VREF have settled, and the macro then waits 80 cycles
                                     with both held at VRST
START                    in          starts a frame at the next rising edge once the power-up wait has ended;
                                     held high, frames run back to back
ACT[15:0]                in          activations, sampled at cycle 0
WEN, WADDR[3:0], WDATA   in          weight write of one row, queued for each row and applied one row every
                                     two cycles while the wordlines are off; a full burst is in place for
                                     the next frame when it starts by cycle 95
TRIM[3:0]                in          gain trim, sampled at cycle 0; code c gives a mirror ratio of 0.92 + 0.01 c
COUNT[6:0]               out         result: 4 counts per active cell that stores a 1
VALID                    out         one-cycle strobe at cycle 127 of every frame, with a new COUNT
OVF                      out         INT never crossed VREF; COUNT is held at 127
BUSY                     out         high while RST_N is low, through the power-up wait, and while a frame runs
=======================  ==========  ==========================================================================

Timing
------

Inputs are sampled on the rising edge of CLK; drive them half a period ahead of it. RST_N resets the
logic at once, and its release must also come half a period ahead of a rising edge, because the
macro has no reset synchronizer. COUNT, VALID and OVF change after the rising edge that starts cycle
127 and hold until the same edge of the next frame.

=============================  ==============  ===================================================================
Cycles                         Phase           What happens
=============================  ==============  ===================================================================
80 cycles after RST_N rises    power-up wait   RST holds INT at VRST, wordlines off, START ignored, BUSY high,
                                               writes applied one row every two cycles; with START high the first
                                               frame begins at the 81st rising edge and is VALID
0 to 15                        settle          ACT and TRIM sampled, wordlines on, INT reset to VRST, column output
                                               on its dump node VDMP
16 to 31                       integrate       CHG steers the column output onto INT for exactly 16 cycles
32 on                          count           wordlines off, queued writes applied one row every two cycles up to
                                               cycle 127, DIS steers the NMOS mirror onto INT, the comparator
                                               decides at each falling edge, the counter counts rising edges while
                                               INT is above VREF
first edge after the crossing  stop            DIS returns the NMOS output to its dump node, the counter stops, RST
                                               holds INT and VREF at VRST until cycle 16 of the next frame
127                            result          COUNT (the counter less the pedestal's 4, floored at 0), VALID and
                                               OVF update
=============================  ==============  ===================================================================

Supplies and reference
----------------------

============  ===========================================================================
Item          Requirement
============  ===========================================================================
VDDA, VDD     1.08 to 1.32 V, tied to one voltage (within 10 mV of each other)
IREF          100 nA sourced into the pin, 95 to 105 nA, output resistance 1 GOhm or more
CLK           10 MHz, rise and fall of a kit standard cell
RST_N         low for 25 us after the supplies are up
Temperature   0 to 70 C
============  ===========================================================================

VDD and VDDA must be the same voltage, because the logic signals enter the analog blocks with no
level shifters. RST is closed while RST_N is low, and INT and VREF, charged from VRST, settle within
0.25 mV 17.0 us from the start of a 1 us supply ramp at ss_0C_1v08, the slowest of the five corners
and of the crossings (ref_powerup bench, ``signoff sim`` at each corner on commit b88da61, and the
Crossings table), which is why RST_N must stay low for 25 us. The IREF range is set by the integrator window: at
105 nA, trim code 15, a capacitor 10% low and the unit current 5.7% high (3 sigma of its mismatch),
17 units charge INT by 0.449 V, which leaves the column mirror's knee 5.9 mV above the window's top
at ff, 70 C and 1.08 V, the least of every corner at both supply ends (compliance bench).

Trim
----

The gain is set once in production with TRIM[3:0]. Code c sets the output mirror ratio to
0.92 + 0.01 c; code 8 is 1.00. Use ``column_tally.trim.trim(read)``, where ``read(code, cells)`` returns
a count for each number of active cells asked, with that code applied. It reads 16 and 0 cells at
code 8, picks a code, and reads 16 cells at that code and then at steps of one until the slope reads
63 to 65 counts, with at most three readings. The 0-cell count is read once, at code 8, because the
trim moves it by at most 0.32 count. A reading whose 16-cell count is not above the 0-cell count (a
swapped pattern order), or that lacks a count, raises ``ValueError``.

Each part reads a small count of its own at 0 cells: the pedestal's residue, moved by the
comparator's offset against VREF (the reset level adds almost nothing, because VREF is reset with
INT). Decode COUNT with the two readings of the trim that production keeps beside the code:
COUNT(0), the 0-cell count read at code 8, and S, the slope at the chosen code (``result.slope``).
The MAC is 16 (COUNT - COUNT(0)) / S, rounded to the nearest integer with a half rounded up, and held
within 0 to 16 (``column_tally.trim.decode(count, result)``). For a part that reads 0 at 0 cells and
a slope of 64 this is COUNT / 4 rounded. The ten mismatch samples of the trim bench, each trimmed at
tt_27C_1v20 by ``column_tally.trim.trim``, convert each of 0 to 16 active cells on the transistors
to a count that this rule decodes to its MAC (table Decode of trimmed parts, written by ``make decode``).

Model
-----

``rtl/column_tally_model.sv`` is a drop-in model of the macro for system simulation: tally_ctrl, as
drawn, beside ``rtl/column_model.sv``, a real-number model of the analog column that follows the
charge balance of each frame. The supplies and IREF are ``real`` ports (V and A), the other pins are
the macro's. Compile it with the logic:

.. code-block:: sh

   iverilog -g2012 rtl/tally_ctrl.sv rtl/column_model.sv rtl/column_tally_model.sv your_bench.sv

The model holds, as tables, the bitline current at 0 to 16 active cells in units of IREF (with the
leakage of the off cells), the pedestal, the column mirror's ratio at each trim code and its change
across the integrator window, the reference and NMOS mirrors' ratio across the window, the charge
that the column and NMOS outputs take when their switches move, VR and VRST, to which each reset sets
INT and VREF, and the comparator's offset against VREF. INT is integrated between switch events in steps of at most 5 ns, and the comparator decides at each falling edge of
CLK in the count. Each table comes from the sweep bench's block runs at one corner, which simulate the
extracted core and the schematic blocks in ngspice and write ``column_params.txt`` into the bench's
run folder (``build/signoff/column_tally/spec/sweep/CORNER/``). Pass that file with
``+column_params=PATH`` to simulate at that corner; without it the model uses the tables of
tt_27C_1v20 copied into ``rtl/column_model.sv``. A missing or garbled file stops the simulation.

Three parameters of each instance model a column of an array against the others:

===============  =======  ====================================================================
Parameter        Default  Effect
===============  =======  ====================================================================
GAIN_ERROR       0.0      relative error of the column mirror's ratio (0.02 raises COUNT(16)
                          by about one count)
OFFSET           0.0      offset of the comparator's threshold in V, added above VREF, so a
                          positive value lowers every count
UNIT_SCALE       1.0      scale of this column's unit current against IREF; it cancels in the
                          count except through the integrator window
===============  =======  ====================================================================

For an array, draw GAIN_ERROR from the ratio's sigma over mean before trim (the ratio row under
Characteristics), and OFFSET from the spread of the whole zero count, the reset level and the
comparator together, taken at the comparator's input: 0.54 mV one sigma (zero_offset bench, 40
mismatch samples at tt_27C_1v20, in the CI run on commit 9e65dea; its shift of the zero count in
counts is under Characteristics). That spread leaves out the pedestal's and the mirrors' own mismatch,
which move a whole part's zero count further (COUNT at 0 cells, under Characteristics).
The sweep bench trims the model at every corner with the production trim and gives its INL. The
transistor sweep bench does the same at tt_27C_1v20 and then converts the transistors at the model's
trim code and compares the counts.

Characteristics
---------------

Figures from the CI run of ``.ci/run`` on a clean clone of commit 9e65dea (``signoff run
signoff/column_tally.toml``), at the corners named. The source column says where each comes from:
the transistors (the drawn core as extracted, the other blocks as schematics, and whole-column runs
with tally_ctrl in Icarus), the real-number model with its parameters from the same corner's block
runs, or the logic alone. The specification's limit stands beside each; a row not met is listed in
``signoff/pending``.

====================================  ========================  ======================  ==============  ===========  ===========
Characteristic                        Condition                 Value                   Limit           Source       Bench
====================================  ========================  ======================  ==============  ===========  ===========
Conversion time                       10 MHz clock              12.8 us (128 cycles)    --              --           --
Power-up wait after RST_N             10 MHz clock              8 us (80 cycles)        --              --           --
Counts per active cell                trimmed                   4                       --              --           --
MAC errors                            each of five corners      0 in 4 VALID frames     0               transistors  conversion
COUNT at 0 cells                      ff_70C_1v32               1                       at most 1       transistors  conversion
COUNT at 0 cells, to a fraction       ff_70C_1v32               1.36                    --              transistors  conversion
Leakage of 16 off cells               ff_70C_1v32               0.24 count (6.0 nA)     0.24, budget    transistors  --
VDDA power, 16 cells                  tt_27C_1v20               13.5 uW                 at most 16 uW   transistors  conversion
Energy per conversion                 tt_27C_1v20               172.4 pJ                80 pJ, stretch  transistors  conversion
INL after trim, endpoint fit          tt, ss, sf, fs            0.25 cell               at most 0.5     model        sweep
INL after trim, endpoint fit          ff                        0 cell                  at most 0.5     model        sweep
INL after trim, endpoint fit          tt_27C_1v20, code 6       0.38 cell               at most 0.5     transistors  tr. sweep
Model against transistors             tt_27C_1v20, 0-16 cells   at most 1 count         at most 1       both         tr. sweep
Counted gain at code 8, before trim   tt, 10 samples            mean 1.020, sigma 1.3%  0.998-1.024     transistors  trim
Counted gain at code 8, mean -/+ 3s   tt, 10 samples            0.982 to 1.059          0.935-1.087     transistors  trim
Trim code picked                      tt, 10 samples            4 to 8                  1 to 14         transistors  trim
Trim code picked on the model         each of five corners      5 (ss, sf) to 8 (ff)    1 to 14         model        sweep
Gain error after trim                 tt, 10 samples            at most 1.56%           at most 3%      transistors  trim
Reset level against VREF              tt, 40 samples            0.0035 mV at most       at most 0.5 mV  schematic    zero_offset
Zero count's shift                    tt, 40 samples            -0.30 to +0.165 count   -/+ 0.45 count  schematic    zero_offset
Zero count's shift, one sigma         tt, 40 samples            0.109 count             at most 0.15    schematic    zero_offset
Ratio sigma over mean, before trim    tt, 30 samples            1.64%                   at most 2%      transistors  ratio
Ratio drift after trim                0 to 70 C, 1.08-1.32 V    at most 0.97% (ff)      at most 2%      transistors  drift
Settling, 8 to 9 cells, 1%            ss_0C_1v08                119.3 ns                at most 200 ns  transistors  settle
Settling, 8 to 9 cells, 1%            ff, 70 C, 1.08 V          124.5 ns                at most 200 ns  transistors  settle
Least phase margin                    five corners              60.7 deg (fs, VRST)     at least 45     transistors  stability
Mirror knee above window top          105 nA, code 15, +3 sig.  5.9 mV (ff, 1.08 V)     at least 0      transistors  compliance
RWLH offset against RWLREF            tt, 30 samples            2.68 mV at most,        6 mV, 2 mV      schematic    rwlh_offset
                                                                1.01 mV one sigma
Column mirror ratio, core alone       17 units, code 8          0.9959 to 1.0044        0.99 to 1.01    extracted    core_ratio
Logic bench and reset test            347 frames                0 failures in 184,665   0               logic        logic
Setup slack of the routed logic       slow and fast, 5% derate  7.82 ns                 at least 0      routed       flow
Hold slack of the routed logic        slow and fast, 5% derate  0.103 ns                at least 0      routed       flow
Router and DRC violations             routed logic              0                       0               routed       flow
====================================  ========================  ======================  ==============  ===========  ===========

The RWLH offset comes from rwl_bias alone, a schematic. The column mirror's ratio on the core alone
comes from ``signoff run signoff/mirror_core.toml`` at tt_27C_1v20, ss_0C_1v08 and ff_70C_1v32.

COUNT at 0 cells to a fraction is the conversion bench's figure count_zero_residue, the larger of its
two frames with no active cell. It is the time at which INT falls through VREF, in clock periods after
the comparator's fourth decision and less the comparator's own delay of 6.1 ns, so its integer part
is COUNT. At ff_70C_1v32 it reads 1.36, 0.64 count below a reading of 2; at tt_27C_1v20 it reads
0.64, and at the other corners 0.64 (sf) to 0.66 (fs). The trim bench's ten mismatch samples, each at
the code that its trim picks at tt_27C_1v20 (4 to 8), also read at most 1 at 0 cells at ff_70C_1v32.
Nine read 1 at code 8, at or above their own codes, where a higher code only raises the count (trim
bench at ff_70C_1v32, ``signoff sim`` on commit 805bd04). Sample 4 reads 2 at code 8 and 1 at its
code 6, 1.61 to a fraction: that sample's code-8 deck from the same run, set to code 6 with INT and
VREF recorded, run by hand. Its zero count lies 0.25 count above the column without mismatch at ff,
more than the zero_shift row's +0.165 count, because the pedestal's unit and the mirrors carry
mismatch of their own, which the zero_offset bench leaves out. The leakage is that of 16 read ports whose
cells store 1 with their wordlines off, while the column mirror holds RBL at its level for the
pedestal alone, against one port's unit current (a DC run at ff_70C_1v32 on commit 2ff468c, whose
cells and read ports the present design keeps). Its budget is the measured value. The leakage
falls linearly as cells become active, so it acts as a gain error, which the trim's two-point slope
absorbs, and an offset, which the endpoint INL does not see and COUNT at 0 cells carries.

The conversion bench runs its frames at code 6, the code that the trim procedure gives the model at
tt_27C_1v20, since production sets the gain once at 27 C and the macro keeps that code at every
corner. On the model the procedure picks code 6 at tt and fs, 5 at ss and sf, and 8 at ff (sweep
bench), and the transistor sweep converts the transistors at tt_27C_1v20 at code 6, where five of
the 17 counts (5, 9, 10, 11 and 16 cells) read one count below the model's. The ten mismatch samples
of the trim bench read slopes of 64 to 67 counts at code 8 and picked codes 4 to 8, which leaves
seven codes of range above and four below. The DC ratio
of the column's 16-cell current to the discharge current at code 8 reads 1.024 to 1.032 at the five
corners (drift bench, 1.027 at tt_27C_1v20): the discharge's 0.967 of four units sets it above 1 to
make up for the charge that OUTP keeps, which a DC bench does not see, and the drift bench's own
trim picks codes 5 and 6.

Drawn core
----------

The three mirrors, the trim fingers, their dummies and the damping capacitors are drawn as one cell,
mirror_core, 108 um by 75 um (8,119 um2), by ``layout/mirror_core.py``. The column mirror's 25 M1 and
23 M2 unit fingers (0.34 um by 3.4 um) and the nine trim fingers fill three rows of 19, alternating M1
and M2, with the trim steps in the middle row. The centroids of M1 and M2 share their row and lie
0.9 um apart along it, a fifth of the finger pitch. The reference mirror's four M1 and four M2 stacks sit in one row in the order ABBA BAAB, its M2
stacks 4.065 um wide against M1's 4.25 um, and
the NMOS mirror's two stacks a side sit in two rows, AB over BA. Every row ends in a dummy. The D node
and the gate line of each row run on Metal2 tracks that every finger of the row reaches alike, with a
VDDA track between the RBL and OUTP tracks, and
the three cap_cmim capacitors (the kit's PCells) sit above the N-well. The trim gate switches are a
schematic cell beside the core (trim_switch).

Every bench of the column simulates the core as Magic extracts it, with its wiring capacitance, and the
rest of the column as schematics with estimated wire loads.

.. figure:: mirror_core_layout.png

   mirror_core as drawn by ``make layout`` (``make layout-png``): the NMOS mirror at the bottom between
   two substrate ties, the reference row and the three column rows in the N-well, the damping
   capacitors above, and the Metal3 spines on the left.

Curves
------

Every curve is drawn by ``make plots`` from the run folders of the CI run on a clean clone of
commit 9e65dea.

.. figure:: sweep.png

   COUNT and its distance from the line through COUNT(0) and COUNT(16) against active cells after
   trim: the model at each corner at its own trim code, and the transistors at tt_27C_1v20 (points).

.. figure:: settling.png

   The column current after the ninth row switches on, ss_0C_1v08, transistors, with the 1% band
   about its final value.

.. figure:: ratio_histogram.png

   The column-to-reference ratio at code 8 before trim over 30 mismatch samples, tt_27C_1v20,
   transistors.

.. figure:: drift.png

   The trimmed ratio at the four ends of temperature and supply against its value at 27 C and
   1.20 V, at each corner's trim code, transistors.

.. figure:: conversion.png

   INT and VREF over the conversion bench at tt_27C_1v20, transistors: the power-up wait, which brings
   INT from 0 V to VRST while the weights are written, then 16 cells, no activation, 8 cells and no
   weight. Outside the integrate and count phases RST holds INT at VRST.
