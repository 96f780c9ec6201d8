* core_ratio: the column and reference mirrors of mirror_core alone, at trim code 8
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/mirror_core.spice
.param vdd=1.2
.option method=gear reltol=1e-4

* The bench biases VBP and VBN from diodes of its own at one unit current, feeds
* RBL with 17 units (16 cells and the pedestal) and RBLR with 4, and holds OUTP
* and OUTN at mid-window. The run starts from 0 V, so no operating point is
* needed, and each current is the average of the last 2 us.
.param unit=100n

* supplies
vdda vdda 0 pwl(0 0 1u {vdd})

* bench bias: a PMOS diode for VBP and an NMOS stack for VBN
ibias_p vbp 0 {unit}
xdiode_p vbp vbp vdda vdda sg13_lv_pmos w=0.5u l=10u
ibias_n vdda vbn {unit}
xdiode_na vbn vbn nb1 0 sg13_lv_nmos w=0.3u l=10u
xdiode_nb nb1 vbn nb2 0 sg13_lv_nmos w=0.3u l=10u
xdiode_nc nb2 vbn 0 0 sg13_lv_nmos w=0.3u l=10u

* inputs: 17 units out of RBL and 4 out of RBLR, each behind 10 GOhm and 2 pF
iin_col rbl 0 {17*unit}
rin_col rbl 0 10g
cin_col rbl 0 2p
iin_ref rblr 0 {4*unit}
rin_ref rblr 0 10g
cin_ref rblr 0 2p

* device under test at code 8: the 8% step on, the others off
xcore rbl rblr outp outn vbp vbn vbp vdda vdda vdda vdda 0 mirror_core

* outputs held at mid-window
vout_p outp 0 {0.32*vdd+0.19}
vout_n outn 0 {0.32*vdd+0.19}

.control
set num_threads=1
tran 20n 30u uic
meas tran i_outp avg i(vout_p) from=28u to=30u
meas tran i_outn avg i(vout_n) from=28u to=30u
let ratio_17 = i_outp / (17 * 100n)
let ratio_ref = -i_outn / (4 * 100n)
print ratio_17 ratio_ref
.endc
.end
