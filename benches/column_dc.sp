* column_dc: the column around its read-out for DC benches, included by ratio.sp and compliance.sp
*
* The including deck sets .param vdd, vdd_dig and iref, drives the supplies vdda and vdd, the
* trim inputs s_trim3 to s_trim0 and the row enable s_en, holds OUTP and OUTN, and brings the
* cells: rwl_bias, mirror_bias, vr_buffer, vr_ref, ref_bank, rwl_driver, cim_cell, trim_switch,
* mirror_core
* and the kit's sg13g2_buf_1 and sg13g2_buf_16.

* bench current source: IREF, 10 GOhm output resistance, 2 pF of pin and cable
vbench bench 0 {vdd}
iref bench iref {iref}
rref iref 0 10g
cref iref 0 2p

* biases, reference and read-out
xbias iref rwlref rwlh vdda 0 rwl_bias
xmirror_bias rwlref vbp vbn vdda 0 mirror_bias
xvr vr vrst vdmp vdda 0 vr_ref
xref rwlh rblr rbl vdda 0 ref_bank
xtrim trim3 trim2 trim1 trim0 vbp tg3 tg2 tg1 tg0 vdda 0 trim_switch
xcore rbl rblr outp outn vbp vbn tg3 tg2 tg1 tg0 vdda 0 mirror_core

* trim code through kit buffers
xpin_trim3 trim3 s_trim3 vdd 0 sg13g2_buf_1
xpin_trim2 trim2 s_trim2 vdd 0 sg13g2_buf_1
xpin_trim1 trim1 s_trim1 vdd 0 sg13g2_buf_1
xpin_trim0 trim0 s_trim0 vdd 0 sg13g2_buf_1

* Hold every write wordline high with WBL at VDD and WBLB at 0, so each latch
* holds 1 at every operating point. A nodeset on the latch does not do this,
* because ngspice drops it in gmin stepping and the symmetric latch then rests
* at its metastable point.
vs_wwl s_wwl 0 {vdd_dig}
vs_wbl s_wbl 0 {vdd_dig}
vs_wblb s_wblb 0 0
xpin_wwl wwl s_wwl vdd 0 sg13g2_buf_1
xpin_wbl wbl s_wbl vdd 0 sg13g2_buf_16
xpin_wblb wblb s_wblb vdd 0 sg13g2_buf_16

* sixteen rows, enabled together from s_en
xpin_en0 en0 s_en vdd 0 sg13g2_buf_1
xdriver0 en0 rwlh rwl0 vdd 0 rwl_driver
xcell0 wwl wbl wblb rwl0 rbl vdd 0 cim_cell

xpin_en1 en1 s_en vdd 0 sg13g2_buf_1
xdriver1 en1 rwlh rwl1 vdd 0 rwl_driver
xcell1 wwl wbl wblb rwl1 rbl vdd 0 cim_cell

xpin_en2 en2 s_en vdd 0 sg13g2_buf_1
xdriver2 en2 rwlh rwl2 vdd 0 rwl_driver
xcell2 wwl wbl wblb rwl2 rbl vdd 0 cim_cell

xpin_en3 en3 s_en vdd 0 sg13g2_buf_1
xdriver3 en3 rwlh rwl3 vdd 0 rwl_driver
xcell3 wwl wbl wblb rwl3 rbl vdd 0 cim_cell

xpin_en4 en4 s_en vdd 0 sg13g2_buf_1
xdriver4 en4 rwlh rwl4 vdd 0 rwl_driver
xcell4 wwl wbl wblb rwl4 rbl vdd 0 cim_cell

xpin_en5 en5 s_en vdd 0 sg13g2_buf_1
xdriver5 en5 rwlh rwl5 vdd 0 rwl_driver
xcell5 wwl wbl wblb rwl5 rbl vdd 0 cim_cell

xpin_en6 en6 s_en vdd 0 sg13g2_buf_1
xdriver6 en6 rwlh rwl6 vdd 0 rwl_driver
xcell6 wwl wbl wblb rwl6 rbl vdd 0 cim_cell

xpin_en7 en7 s_en vdd 0 sg13g2_buf_1
xdriver7 en7 rwlh rwl7 vdd 0 rwl_driver
xcell7 wwl wbl wblb rwl7 rbl vdd 0 cim_cell

xpin_en8 en8 s_en vdd 0 sg13g2_buf_1
xdriver8 en8 rwlh rwl8 vdd 0 rwl_driver
xcell8 wwl wbl wblb rwl8 rbl vdd 0 cim_cell

xpin_en9 en9 s_en vdd 0 sg13g2_buf_1
xdriver9 en9 rwlh rwl9 vdd 0 rwl_driver
xcell9 wwl wbl wblb rwl9 rbl vdd 0 cim_cell

xpin_en10 en10 s_en vdd 0 sg13g2_buf_1
xdriver10 en10 rwlh rwl10 vdd 0 rwl_driver
xcell10 wwl wbl wblb rwl10 rbl vdd 0 cim_cell

xpin_en11 en11 s_en vdd 0 sg13g2_buf_1
xdriver11 en11 rwlh rwl11 vdd 0 rwl_driver
xcell11 wwl wbl wblb rwl11 rbl vdd 0 cim_cell

xpin_en12 en12 s_en vdd 0 sg13g2_buf_1
xdriver12 en12 rwlh rwl12 vdd 0 rwl_driver
xcell12 wwl wbl wblb rwl12 rbl vdd 0 cim_cell

xpin_en13 en13 s_en vdd 0 sg13g2_buf_1
xdriver13 en13 rwlh rwl13 vdd 0 rwl_driver
xcell13 wwl wbl wblb rwl13 rbl vdd 0 cim_cell

xpin_en14 en14 s_en vdd 0 sg13g2_buf_1
xdriver14 en14 rwlh rwl14 vdd 0 rwl_driver
xcell14 wwl wbl wblb rwl14 rbl vdd 0 cim_cell

xpin_en15 en15 s_en vdd 0 sg13g2_buf_1
xdriver15 en15 rwlh rwl15 vdd 0 rwl_driver
xcell15 wwl wbl wblb rwl15 rbl vdd 0 cim_cell

* Start the analog nodes near their solution, because a few mismatch samples
* fail to converge from zero.
.nodeset v(iref)={vdd-0.52} v(rwlref)=0.39 v(rwlh)=0.39 v(vbp)={vdd-0.53} v(vbn)=0.44
.nodeset v(vr)={0.32*vdd} v(vrst)={0.32*vdd} v(rbl)={vdd-0.6} v(rblr)={vdd-0.49}
