Sizing of the read-out mirror
=============================

The three mirrors in mirror_core are of the flipped-follower form (Mismatch Tolerant, Wide
Bandwidth Current Mirror, Sections 2 and 3). M1 and M2 are common-gate devices whose gates sit
at VBP (VBN in the NMOS copy) and whose sources share node D. The feedback device Mf holds the
input one V_SG below VDDA and drives D until M1 carries the input current. The ratio rests on
M1 and M2 alone, so M1-M2 are sized for matching and headroom and Mf for headroom.

The figures in this note come from the benches named beside them, run on the schematic at the
corner given while the blocks were sized. The signed-off figures are those of the signoff run,
which the README lists.

You size from the gm/ID tables. Build them from the repository root with::

    python3 tools/sizing/gmid_tables.py

The script sweeps V_GS of sg13_lv_nmos and sg13_lv_pmos (W = 1 um, L from 0.13 to 10 um, V_DS
magnitudes of 0.1, 0.3 and 0.6 V) at the five locked corners and writes one CSV a device and
corner into build/sizing/. gm, gds, C_gg, the saturation voltage (vdss) and V_T are read from the PSP
operating-point outputs of each OSDI instance (for example
``@n.xm_3_1.nsg13_lv_nmos[gm]``). The gm read this way agrees with the numeric derivative of
the drain current to better than 0.1%. Use ``tools/sizing/lookup.py`` to interpolate:

.. code-block:: python

    from lookup import interp, interp_density
    row = interp("pmos", "ss_0C_1v08", 3.4, 15.0)         # L in um, gm/ID in 1/V
    row = interp_density("pmos", "ss_0C_1v08", 3.4, 2e-7)  # ID/W in A/um

Column mirror
-------------

M1, M2 and the trim array are built of one PMOS unit finger, w = 0.34 um and l = 3.4 um.

=========  ================================  ==============================================
Device     Size                              What set it
=========  ================================  ==============================================
M1         25 units (w = 8.5 um, ng = 25)    gm/ID 14.6 and V_DSAT 0.14 V at 1.7 uA at
                                             ss_0C_1v08, 29 um2 for 0.5% ratio sigma
M2         23 units                          ratio 0.92 with every trim step off
Trim 8%    2 units                           TRIM3
Trim 4%    1 unit                            TRIM2
Trim 2%    2 units in series                 TRIM1, the unit's width at twice its length
Trim 1%    4 units in series                 TRIM0, the unit's width at four times its length
Mf         w = 2 um, l = 1 um                V_SG at 2 units at ff_70C_1v32, see below
Damping    cap_cmim 10 um x 10 um on RBL     half of c_d with the Mf gate and the bitline
=========  ================================  ==============================================

The unit's W/L comes from the top of the range. At 17 units M1 carries 1.7 uA, and gm/ID 14.6
at ss_0C_1v08 keeps V_DSAT at 0.14 V. The area comes from the ratio sigma. The slope from 1 to
17 units sees an effective gm/ID near 13 at tt_27C_1v20, so 29 um2 gives 0.53% from the
threshold term, and the current-factor term adds little. A larger area would slow the loop,
because c_d grows with it. At 9 units c_d/gm1 is about 17 ns at ss_0C_1v08, below the 30 ns
budget.

Mf is sized for headroom at the bottom of the range, not for speed. The sum
V_SD(M1) + V_SD(Mf) equals V_SG(Mf), and D moves with V_SG(M1) while VBP stays fixed. At 1 unit
M1 therefore has least room, and most so at ff_70C_1v32, where the PMOS threshold magnitude is
about 0.14 V lower than at ss_0C_1v08. A W/L of 2 gives V_SD(M1) of 0.09 V at 1 unit at ff_70C_1v32, and the
ratio at the pedestal alone is then 1.057. At the top of the range at ss_0C_1v08, Mf runs in its
linear region with V_SD near 0.08 V, which keeps D high for OUTP and leaves a loop gain of
about 27. A wider Mf raises RBL at 17 units but pushes M1 into its linear region at 1 unit.

Note that the trim step of 1% relies on the series pair and quad, whose currents are not
exactly a half and a quarter of the unit. The simulated codes run from 0.920 to 1.070 at
tt_27C_1v20 in steps of 0.99 to 1.00%.

Reference and NMOS mirrors
--------------------------

The reference mirror carries 4 units at all times. Built of 25 single units its ratio sigma
would be about 0.9%, because gm/ID is 21 at that current. Each of its 25 units is therefore two
fingers wide by two fingers long (two series groups of 50 fingers), which keeps the current
density, and with it the tracking of V_SG, equal to the column's at 4 units and gives four times
the area. Its Mf is 8/18 of the column's, so RBLR meets RBL near 8 cells.

The NMOS mirror has its own devices. M1n and M2n are each three fingers of w = 5 um and
l = 10 um in series (150 um2, gm/ID near 14 at 400 nA). The series stack lowers the output
conductance, which matters because the long sg13_lv_nmos still shows gds/ID of 0.2 to 0.3 per
volt as a single device. Mf of the NMOS mirror is w = 0.6 um, l = 10 um, so its V_GS lifts the
mirror input to about 0.54 V at tt_27C_1v20, near the middle of the INT window, and M1n and M2n
see alike V_DS. Note that the three-finger stack still has an output conductance of 12 to 16% per
volt at 400 nA, and that the input moves with the unit current (0.47 to 0.65 V from 72 to 127 nA
a unit), so the NMOS ratio falls by about 0.4% for each 10% more unit current. A stack of five
fingers brings the conductance to 7 to 9% per volt, but its inner nodes cost the NMOS loop 15 to
25 degrees of margin at 4 units (33 degrees at ff_70C_1v32), so it would also need a larger damping
capacitor.

The ratio sigma of each mirror was measured twice over 30 mismatch samples at tt_27C_1v20: in
benches/mirror_dc.sp with read-port stand-ins, and in the column deck (benches/ratio.sp with
ammeters in RBL and RBLR), where the reference and NMOS mirrors are seen together.

===================  ==============  ==============  ===========
Mirror               Block deck      Column deck     Budget
===================  ==============  ==============  ===========
Column (slope)       0.67%           0.95%           0.6%
Reference            0.56%                           0.6%
NMOS                 0.45%                           0.6%
Reference and NMOS   0.83%           0.95%           0.85%
===================  ==============  ==============  ===========

The two sample sets differ by more than the spread of a 30-sample estimate (about 13%) would
suggest for the column, so take the column deck's figure as the one to design against.

Biases
------

mirror_bias copies one unit current off RWLREF with a read-port stack and sinks it from a
diode-connected PMOS of w = 0.5 um and l = 10 um, whose V_SG sets VBP. Its V_SG exceeds that of
M1 at 17 units by the wanted V_SD of Mf, about 0.08 V at every corner. A copy of that PMOS
sources one unit into a diode of three NMOS fingers (w = 0.3 um, l = 10 um each) that sets VBN,
and with it a V_DS of 0.12 to 0.14 V on the NMOS Mf. Both biases follow VDDA and the process
because they are made of the same kinds of device at nearly the same current density. The two
branches draw 0.24 uW at tt_27C_1v20.

Results
-------

Block figures
~~~~~~~~~~~~~

The figures below come from benches/mirror_dc.sp on the schematic. The deck's unit current now
comes through the bench source's 10 GOhm and 2 pF; a rerun at tt_27C_1v20 moved no figure of the
table at its precision (pedestal 104.27 against 104.31 nA), and the other corners were not rerun. The ratio at 1 unit is
I(OUTP) over the measured input current, at code 8, with OUTP and OUTN held at VR + 0.19 V.

======================  ======  ======  ======  ======  ======
Figure                  tt      ss      ff      sf      fs
======================  ======  ======  ======  ======  ======
pedestal_na             104.3   101.7   156.8   102.6   103.1
floor_na                12.3    2.1     82.1    8.9     3.4
ratio_u1                1.009   1.004   1.057   1.008   1.005
ratio_u9                1.005   1.000   1.009   1.003   1.001
ratio_u17               1.000   0.996   1.004   0.998   0.997
ratio_ref               1.005   0.996   1.009   0.999   1.001
compliance_top (V)      0.607   0.563   0.655   0.563   0.563
droop_window_pct        -1.07   -1.55   -0.78   -1.58   -1.56
rbl_u17 (V)             0.584   0.410   0.772   0.492   0.436
======================  ======  ======  ======  ======  ======

The compliance top is where I(OUTP) at 17 units and code 15 first falls 0.1% below its value at
VR + 0.19 V. It lies only about 30 mV above that point, because M2 alone sets the output
conductance (gds/ID of 0.06 to 0.1 per volt at l = 3.4 um), and the current falls by 0.8 to 1.6%
over the whole window (droop_window_pct) even where M2 stays saturated. The knee of the curve is
near VR + 0.47 V at ss_0C_1v08. Note that the 0.1% criterion would need an Early voltage above
260 V, which no single sg13_lv_pmos reaches.

Column figures
~~~~~~~~~~~~~~

The column benches hold the real blocks around the core: rwl_bias fed from a bench current
source (10 GOhm, 2 pF), mirror_bias, vr_ref, ref_bank, and rows of rwl_driver and cim_cell whose
logic inputs come through kit buffers. Two are decks and two are commands that signoff runs with
its own models and cells:

* benches/ratio.sp prints ratio = (I(OUTP) at 16 cells - at 0 cells) / (4 I(OUTN)) at code 8,
  and the same ratio at codes 0 and 15.
* benches/drift.py reads the ratio at 27 C and 1.20 V, picks the code nearest 1, and reads that
  code at 0 and 70 C and 1.08 and 1.32 V (drift_pct).
* benches/settle.sp switches the ninth row on through its buffer and driver, and
  benches/settle_post.py prints the time to 1% of the final I(OUTP) (settle_ns).
* benches/stability.py opens each Mf gate of the supplied mirror_core and the RWLH-sensing gate of
  the supplied rwl_bias, loads them with real read ports, and gathers the VRST and VDMP loops
  of benches/vrst_loop.sp as well.

==========================  ======  ======  ======  ======  ======
Figure                      tt      ss      ff      sf      fs
==========================  ======  ======  ======  ======  ======
ratio at code 8             0.986   0.991   0.972   0.993   0.983
ratio at code 0             0.908   0.912   0.895   0.914   0.905
ratio at code 15            1.054   1.059   1.040   1.062   1.051
trim code                   9       9       10      9       10
drift_pct                   0.36    0.43    1.09    0.47    0.38
settle_ns                   89.9    99.2    87.5    86.5    88.0
least mirror margin (deg)   69.4    68.5    68.0    --      --
==========================  ======  ======  ======  ======  ======

The least mirror margin is that of the NMOS mirror at tt and ss and of the reference mirror at 4
units at ff (stability.py, each loop with its own bias chain; sf and fs gave the buffer loops'
least margins only).

The ratio at code 8 sits 0.7 to 2.8% below 1 because RBL at 16 cells lies 0.13 to 0.15 V below RBLR, and the read
port's current follows its drain voltage. The trim absorbs this at code 9 or 10, which leaves
five codes of range or more on each side for mismatch.

Over 30 mismatch samples at tt_27C_1v20 the ratio's sigma over mean is 1.2 to 1.5%, depending on
the sample set. Besides the two mirror terms in the table above, the read ports add 0.98%. The
wordline level RWLH also sits 14 mV (one sigma) off RWLREF under mismatch, so the unit current
varies by 13% from sample to sample. Most of that cancels in the ratio.

The output conductance of both mirrors bends the count in the same direction, because the
column current falls as INT rises during the integration and the NMOS current rises with INT
during the count. The droop of I(OUTP) across the window is 3 to 6% per volt and the NMOS output
conductance 12 to 16% per volt. Over the 0.34 V ramp of 17 units these give an endpoint INL of
about 0.03 to 0.04 cell from the column mirror and 0.08 to 0.09 cell from the NMOS mirror, 0.10
to 0.13 cell together, against the 0.05 cell that the INL budget sets aside for output
conductance. The 0.1% compliance criterion is not met (see above).

Read port
---------

Every cell, the replica, the reference bank and every copy of the unit current use the same read
port. Its current device is two sg13_lv_nmos in series, each w = 0.3 um and l = 10 um, gates joined.
From the gm/ID table at tt_27C_1v20 the stack carries 100 nA at V_GS = 0.388 V with gm/ID = 9.3
(0.32 V at ff_70C_1v32, 0.45 V at ss_0C_1v08). The effective length of 20 um keeps gm/ID low for
its area, so 6 um2 of gate gives about 1.5% of current sigma per cell from the kit's 3.9 mV um,
and the column-to-reference ratio sees sqrt(1/16 + 1/4) of it, 0.84%. A single 10 um device at
the same width runs at gm/ID 12 and gives 2.7% per cell.

The Q switch above the stack is w = 0.15 um at the minimum length, which leaks least with its gate
low (0.22 nA at ff_70C_1v32 and 0.7 V, against 2.8 nA at l = 0.5 um) and loads the latch node
lightly. The current moves by 0.06 to 0.65% per 0.1 V of drain voltage across the corners, above
the 0.1% budget at tt and ff. A self-cascode stack (w = 6 um, l = 2 um, ng = 20 over the 0.3/10
device) reaches 0.097% at tt for 2.5 times the gate area and wordline charge, and is not used.

Comparator
----------

The comparator's offset adds to every count, and to the zero count, which COUNT floors at 0, so it
is sized against the zero count's margin rather than the 2 mV budget. The input pair is PMOS, 24 um
by 2 um each. By the kit's 2.2 mV um, 48 um2 gives 0.45 mV of pair offset. The tail is a weak switch
(0.6 um by 2 um), so the pair runs near weak inversion, and its high gm/ID divides the offset of the
latch devices (3 um by 1 um). Over 40 mismatch samples at tt_27C_1v20 the zero count's shift from the
reset level and the comparator is 0.109 count one sigma, 0.54 mV (zero_offset bench in the CI run on
commit 9e65dea; the reset level itself adds less than 0.01 mV, because VREF is sampled with INT). A
decision on less than 0.5 mV, into the logic's input cell, takes 24.4 ns at tt_27C_1v20 and 30.9 ns at
ss_0C_1v08, inside the half period before the counter's edge. The larger pair's channel charge costs
4.0 uW while the comparator is clocked at tt_27C_1v20 (comparator_offset bench, ``signoff sim`` on
commit b88da61), against 1.25 uW for a 6 um by 1 um pair (the same bench on the circuits of commit
cb04ca2).
