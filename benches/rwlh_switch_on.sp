* rwlh switch-on
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/cim_cell.spice
.include ../cells/rwl_driver.spice
.include ../cells/rwl_bias.spice
.include ../cells/ref_bank.spice
.param vdd=1.2 iref=100n riref=1G ciref=1p vbl=0.65
.option method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}

* rows on from the start, off at 0.5 us and on again at t0 = 2.5 us
* The first off period leaves each stack's inner node where a frame would leave it.
vstep step 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 2.5u 0 2.5002u {vdd})

* sixteen rows switch together
iref_all 0 iref_all dc {iref}
rref_all iref_all 0 {riref}
cref_all iref_all 0 {ciref}
xbias_all iref_all rwlref_all rwlh_all vdda 0 rwl_bias
xref_all rwlh_all rblr_all rbl_all vdda 0 ref_bank
vrblr_all rblr_all 0 {vbl}
vrbl_all rbl_all 0 {vbl}
xen_all_0 en_all_0 step vdd 0 sg13g2_buf_1
xdriver_all_0 en_all_0 rwlh_all rwl_all_0 vdd 0 rwl_driver
xcell_all_0 0 0 vdd rwl_all_0 rbl_all vdd 0 cim_cell
xen_all_1 en_all_1 step vdd 0 sg13g2_buf_1
xdriver_all_1 en_all_1 rwlh_all rwl_all_1 vdd 0 rwl_driver
xcell_all_1 0 0 vdd rwl_all_1 rbl_all vdd 0 cim_cell
xen_all_2 en_all_2 step vdd 0 sg13g2_buf_1
xdriver_all_2 en_all_2 rwlh_all rwl_all_2 vdd 0 rwl_driver
xcell_all_2 0 0 vdd rwl_all_2 rbl_all vdd 0 cim_cell
xen_all_3 en_all_3 step vdd 0 sg13g2_buf_1
xdriver_all_3 en_all_3 rwlh_all rwl_all_3 vdd 0 rwl_driver
xcell_all_3 0 0 vdd rwl_all_3 rbl_all vdd 0 cim_cell
xen_all_4 en_all_4 step vdd 0 sg13g2_buf_1
xdriver_all_4 en_all_4 rwlh_all rwl_all_4 vdd 0 rwl_driver
xcell_all_4 0 0 vdd rwl_all_4 rbl_all vdd 0 cim_cell
xen_all_5 en_all_5 step vdd 0 sg13g2_buf_1
xdriver_all_5 en_all_5 rwlh_all rwl_all_5 vdd 0 rwl_driver
xcell_all_5 0 0 vdd rwl_all_5 rbl_all vdd 0 cim_cell
xen_all_6 en_all_6 step vdd 0 sg13g2_buf_1
xdriver_all_6 en_all_6 rwlh_all rwl_all_6 vdd 0 rwl_driver
xcell_all_6 0 0 vdd rwl_all_6 rbl_all vdd 0 cim_cell
xen_all_7 en_all_7 step vdd 0 sg13g2_buf_1
xdriver_all_7 en_all_7 rwlh_all rwl_all_7 vdd 0 rwl_driver
xcell_all_7 0 0 vdd rwl_all_7 rbl_all vdd 0 cim_cell
xen_all_8 en_all_8 step vdd 0 sg13g2_buf_1
xdriver_all_8 en_all_8 rwlh_all rwl_all_8 vdd 0 rwl_driver
xcell_all_8 0 0 vdd rwl_all_8 rbl_all vdd 0 cim_cell
xen_all_9 en_all_9 step vdd 0 sg13g2_buf_1
xdriver_all_9 en_all_9 rwlh_all rwl_all_9 vdd 0 rwl_driver
xcell_all_9 0 0 vdd rwl_all_9 rbl_all vdd 0 cim_cell
xen_all_10 en_all_10 step vdd 0 sg13g2_buf_1
xdriver_all_10 en_all_10 rwlh_all rwl_all_10 vdd 0 rwl_driver
xcell_all_10 0 0 vdd rwl_all_10 rbl_all vdd 0 cim_cell
xen_all_11 en_all_11 step vdd 0 sg13g2_buf_1
xdriver_all_11 en_all_11 rwlh_all rwl_all_11 vdd 0 rwl_driver
xcell_all_11 0 0 vdd rwl_all_11 rbl_all vdd 0 cim_cell
xen_all_12 en_all_12 step vdd 0 sg13g2_buf_1
xdriver_all_12 en_all_12 rwlh_all rwl_all_12 vdd 0 rwl_driver
xcell_all_12 0 0 vdd rwl_all_12 rbl_all vdd 0 cim_cell
xen_all_13 en_all_13 step vdd 0 sg13g2_buf_1
xdriver_all_13 en_all_13 rwlh_all rwl_all_13 vdd 0 rwl_driver
xcell_all_13 0 0 vdd rwl_all_13 rbl_all vdd 0 cim_cell
xen_all_14 en_all_14 step vdd 0 sg13g2_buf_1
xdriver_all_14 en_all_14 rwlh_all rwl_all_14 vdd 0 rwl_driver
xcell_all_14 0 0 vdd rwl_all_14 rbl_all vdd 0 cim_cell
xen_all_15 en_all_15 step vdd 0 sg13g2_buf_1
xdriver_all_15 en_all_15 rwlh_all rwl_all_15 vdd 0 rwl_driver
xcell_all_15 0 0 vdd rwl_all_15 rbl_all vdd 0 cim_cell

* one row switches alone
iref_one 0 iref_one dc {iref}
rref_one iref_one 0 {riref}
cref_one iref_one 0 {ciref}
xbias_one iref_one rwlref_one rwlh_one vdda 0 rwl_bias
xref_one rwlh_one rblr_one rbl_one vdda 0 ref_bank
vrblr_one rblr_one 0 {vbl}
vrbl_one rbl_one 0 {vbl}
* The switched row has its own bitline and meters on its driver.
vcell_one rbc_one 0 {vbl}
vqh_one rwlh_one rwlh_meter_one 0
vqw_one rwl_one_0 rwl_meter_one 0
xen_one_0 en_one_0 step vdd 0 sg13g2_buf_1
xdriver_one_0 en_one_0 rwlh_meter_one rwl_one_0 vdd 0 rwl_driver
xcell_one_0 0 0 vdd rwl_meter_one rbc_one vdd 0 cim_cell
xen_one_1 en_one_1 0 vdd 0 sg13g2_buf_1
xdriver_one_1 en_one_1 rwlh_one rwl_one_1 vdd 0 rwl_driver
xcell_one_1 0 0 vdd rwl_one_1 rbl_one vdd 0 cim_cell
xen_one_2 en_one_2 0 vdd 0 sg13g2_buf_1
xdriver_one_2 en_one_2 rwlh_one rwl_one_2 vdd 0 rwl_driver
xcell_one_2 0 0 vdd rwl_one_2 rbl_one vdd 0 cim_cell
xen_one_3 en_one_3 0 vdd 0 sg13g2_buf_1
xdriver_one_3 en_one_3 rwlh_one rwl_one_3 vdd 0 rwl_driver
xcell_one_3 0 0 vdd rwl_one_3 rbl_one vdd 0 cim_cell
xen_one_4 en_one_4 0 vdd 0 sg13g2_buf_1
xdriver_one_4 en_one_4 rwlh_one rwl_one_4 vdd 0 rwl_driver
xcell_one_4 0 0 vdd rwl_one_4 rbl_one vdd 0 cim_cell
xen_one_5 en_one_5 0 vdd 0 sg13g2_buf_1
xdriver_one_5 en_one_5 rwlh_one rwl_one_5 vdd 0 rwl_driver
xcell_one_5 0 0 vdd rwl_one_5 rbl_one vdd 0 cim_cell
xen_one_6 en_one_6 0 vdd 0 sg13g2_buf_1
xdriver_one_6 en_one_6 rwlh_one rwl_one_6 vdd 0 rwl_driver
xcell_one_6 0 0 vdd rwl_one_6 rbl_one vdd 0 cim_cell
xen_one_7 en_one_7 0 vdd 0 sg13g2_buf_1
xdriver_one_7 en_one_7 rwlh_one rwl_one_7 vdd 0 rwl_driver
xcell_one_7 0 0 vdd rwl_one_7 rbl_one vdd 0 cim_cell
xen_one_8 en_one_8 0 vdd 0 sg13g2_buf_1
xdriver_one_8 en_one_8 rwlh_one rwl_one_8 vdd 0 rwl_driver
xcell_one_8 0 0 vdd rwl_one_8 rbl_one vdd 0 cim_cell
xen_one_9 en_one_9 0 vdd 0 sg13g2_buf_1
xdriver_one_9 en_one_9 rwlh_one rwl_one_9 vdd 0 rwl_driver
xcell_one_9 0 0 vdd rwl_one_9 rbl_one vdd 0 cim_cell
xen_one_10 en_one_10 0 vdd 0 sg13g2_buf_1
xdriver_one_10 en_one_10 rwlh_one rwl_one_10 vdd 0 rwl_driver
xcell_one_10 0 0 vdd rwl_one_10 rbl_one vdd 0 cim_cell
xen_one_11 en_one_11 0 vdd 0 sg13g2_buf_1
xdriver_one_11 en_one_11 rwlh_one rwl_one_11 vdd 0 rwl_driver
xcell_one_11 0 0 vdd rwl_one_11 rbl_one vdd 0 cim_cell
xen_one_12 en_one_12 0 vdd 0 sg13g2_buf_1
xdriver_one_12 en_one_12 rwlh_one rwl_one_12 vdd 0 rwl_driver
xcell_one_12 0 0 vdd rwl_one_12 rbl_one vdd 0 cim_cell
xen_one_13 en_one_13 0 vdd 0 sg13g2_buf_1
xdriver_one_13 en_one_13 rwlh_one rwl_one_13 vdd 0 rwl_driver
xcell_one_13 0 0 vdd rwl_one_13 rbl_one vdd 0 cim_cell
xen_one_14 en_one_14 0 vdd 0 sg13g2_buf_1
xdriver_one_14 en_one_14 rwlh_one rwl_one_14 vdd 0 rwl_driver
xcell_one_14 0 0 vdd rwl_one_14 rbl_one vdd 0 cim_cell
xen_one_15 en_one_15 0 vdd 0 sg13g2_buf_1
xdriver_one_15 en_one_15 rwlh_one rwl_one_15 vdd 0 rwl_driver
xcell_one_15 0 0 vdd rwl_one_15 rbl_one vdd 0 cim_cell

* latches hold 1
.ic v(xcell_all_0.q)={vdd} v(xcell_all_0.qb)=0 v(xcell_all_1.q)={vdd} v(xcell_all_1.qb)=0 v(xcell_all_2.q)={vdd} v(xcell_all_2.qb)=0 v(xcell_all_3.q)={vdd} v(xcell_all_3.qb)=0 v(xcell_all_4.q)={vdd} v(xcell_all_4.qb)=0 v(xcell_all_5.q)={vdd} v(xcell_all_5.qb)=0 v(xcell_all_6.q)={vdd} v(xcell_all_6.qb)=0 v(xcell_all_7.q)={vdd} v(xcell_all_7.qb)=0 v(xcell_all_8.q)={vdd} v(xcell_all_8.qb)=0 v(xcell_all_9.q)={vdd} v(xcell_all_9.qb)=0 v(xcell_all_10.q)={vdd} v(xcell_all_10.qb)=0 v(xcell_all_11.q)={vdd} v(xcell_all_11.qb)=0 v(xcell_all_12.q)={vdd} v(xcell_all_12.qb)=0 v(xcell_all_13.q)={vdd} v(xcell_all_13.qb)=0 v(xcell_all_14.q)={vdd} v(xcell_all_14.qb)=0 v(xcell_all_15.q)={vdd} v(xcell_all_15.qb)=0 v(xcell_one_0.q)={vdd} v(xcell_one_0.qb)=0 v(xcell_one_1.q)={vdd} v(xcell_one_1.qb)=0 v(xcell_one_2.q)={vdd} v(xcell_one_2.qb)=0 v(xcell_one_3.q)={vdd} v(xcell_one_3.qb)=0 v(xcell_one_4.q)={vdd} v(xcell_one_4.qb)=0 v(xcell_one_5.q)={vdd} v(xcell_one_5.qb)=0 v(xcell_one_6.q)={vdd} v(xcell_one_6.qb)=0 v(xcell_one_7.q)={vdd} v(xcell_one_7.qb)=0 v(xcell_one_8.q)={vdd} v(xcell_one_8.qb)=0 v(xcell_one_9.q)={vdd} v(xcell_one_9.qb)=0 v(xcell_one_10.q)={vdd} v(xcell_one_10.qb)=0 v(xcell_one_11.q)={vdd} v(xcell_one_11.qb)=0 v(xcell_one_12.q)={vdd} v(xcell_one_12.qb)=0 v(xcell_one_13.q)={vdd} v(xcell_one_13.qb)=0 v(xcell_one_14.q)={vdd} v(xcell_one_14.qb)=0 v(xcell_one_15.q)={vdd} v(xcell_one_15.qb)=0

.control
set num_threads=1
save i(vrbl_all) i(vrblr_all) i(vcell_one) i(vrblr_one) i(vqh_one) i(vqw_one) v(rwlref_all) v(rwlh_all) v(rwlh_one) v(rwlref_one)
tran 0.2n 5u

* final values
let i_all = -i(vrbl_all)
let i_all_ref = -i(vrblr_all)
let i_one = -i(vcell_one)
let i_one_ref = -i(vrblr_one)
meas tran i_all_end find i_all at=4.99u
meas tran i_all_ref_end find i_all_ref at=4.99u
meas tran i_one_end find i_one at=4.99u
meas tran i_one_ref_end find i_one_ref at=4.99u
meas tran rwlh_v find v(rwlh_all) at=4.99u
meas tran rwlref_v find v(rwlref_all) at=4.99u

* sixteen rows, 1.2 us after t0
meas tran i_all_t find i_all at=3.7u
meas tran i_all_ref_t find i_all_ref at=3.7u
meas tran rwlref_pre find v(rwlref_all) at=2.49u
meas tran rwlref_low min v(rwlref_all) from=2.5u to=3.7u
meas tran rwlh_pre find v(rwlh_all) at=2.49u
meas tran rwlh_low min v(rwlh_all) from=2.5u to=3.7u

* one row, 50 ns after t0
meas tran i_one_t find i_one at=2.55u
meas tran i_one_ref_t find i_one_ref at=2.55u
meas tran rwlh_one_pre find v(rwlh_one) at=2.49u
meas tran rwlh_one_low min v(rwlh_one) from=2.5u to=2.7u

* charge of one row from RWLH and into RWL, on and off
let iqh = i(vqh_one)
let iqw = i(vqw_one)
meas tran q_rwlh_on integ iqh from=2.499u to=2.9u
meas tran q_rwl_on integ iqw from=2.499u to=2.9u
meas tran q_rwlh_off integ iqh from=0.499u to=0.9u
meas tran q_rwl_off integ iqw from=0.499u to=0.9u

* report
let err_16_pct = (i_all_t - i_all_end) / i_all_end * 100
let err_16_ref_pct = (i_all_ref_t - i_all_ref_end) / i_all_ref_end * 100
let err_1_ref_pct = (i_one_ref_t - i_one_ref_end) / i_one_ref_end * 100
let err_1_cell_pct = (i_one_t - i_one_end) / i_one_end * 100
let rwlref_dip_mv = (rwlref_pre - rwlref_low) * 1e3
let rwlh_dip_16_mv = (rwlh_pre - rwlh_low) * 1e3
let rwlh_dip_1_mv = (rwlh_one_pre - rwlh_one_low) * 1e3
let rwlh_offset_mv = (rwlh_v - rwlref_v) * 1e3
let unit_na = i_all_ref_end / 4 * 1e9
let q_rwlh_on_fc = q_rwlh_on * 1e15
let q_rwl_on_fc = q_rwl_on * 1e15
let q_rwlh_off_fc = q_rwlh_off * 1e15
let q_rwl_off_fc = q_rwl_off * 1e15
echo "err_16_pct = $&err_16_pct"
echo "err_16_ref_pct = $&err_16_ref_pct"
echo "err_1_ref_pct = $&err_1_ref_pct"
echo "err_1_cell_pct = $&err_1_cell_pct"
echo "rwlref_dip_mv = $&rwlref_dip_mv"
echo "rwlh_dip_16_mv = $&rwlh_dip_16_mv"
echo "rwlh_dip_1_mv = $&rwlh_dip_1_mv"
echo "rwlh_offset_mv = $&rwlh_offset_mv"
echo "unit_na = $&unit_na"
echo "q_rwlh_on_fc = $&q_rwlh_on_fc"
echo "q_rwl_on_fc = $&q_rwl_on_fc"
echo "q_rwlh_off_fc = $&q_rwlh_off_fc"
echo "q_rwl_off_fc = $&q_rwl_off_fc"
.endc
.end
