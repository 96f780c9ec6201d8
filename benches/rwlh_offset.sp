* rwlh offset
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/rwl_bias.spice
.include ../cells/ref_bank.spice
.include ../cells/rwl_driver.spice
.include ../cells/cim_cell.spice
.param vdd=1.2 vdd_dig=1.2
.option method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}

* bench current source: 100 nA, 10 GOhm output resistance, 2 pF of pin and cable
vbench bench 0 {vdd}
iref bench iref 100n
rref iref 0 10g
cref iref 0 2p

xbias iref rwlref rwlh vdda 0 rwl_bias

* Start the first Newton iteration near the bias point. From zero, a mismatch
* sample can converge directly onto a spurious solution with RWLREF below VSS.
.nodeset v(iref)=0.7 v(rwlref)=0.4 v(rwlh)=0.4

* reference bank on held bitlines
xref rwlh rblr rbl vdda 0 ref_bank
vrblr rblr 0 0.65
vrbl rbl 0 0.65

* Hold every write wordline high with WBL at VDD, so each latch stores 1 at the
* operating point rather than resting at its metastable point.
vs_wwl s_wwl 0 {vdd_dig}
vs_wbl s_wbl 0 {vdd_dig}
vs_wblb s_wblb 0 0
xpin_wwl wwl s_wwl vdd 0 sg13g2_buf_1
xpin_wbl wbl s_wbl vdd 0 sg13g2_buf_16
xpin_wblb wblb s_wblb vdd 0 sg13g2_buf_16

* sixteen rows with their wordlines off
vs_en s_en 0 0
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

* estimated wire loads, as in the column netlist
cw_rwlh rwlh 0 12f
cw_rwlref rwlref 0 6f

.control
set num_threads=1
op
let rwlh_level = v(rwlh)
let rwlref_level = v(rwlref)
let supply = -i(vdda) * 1e6
echo "rwlh_v = $&rwlh_level"
echo "rwlref_v = $&rwlref_level"
echo "vdda_ua = $&supply"
.endc
.end
