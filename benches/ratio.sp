* ratio
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/rwl_bias.spice
.include ../cells/mirror_bias.spice
.include ../cells/vr_buffer.spice
.include ../cells/vr_ref.spice
.include ../cells/ref_bank.spice
.include ../cells/rwl_driver.spice
.include ../cells/cim_cell.spice
.include ../cells/trim_switch.spice
.include ../cells/mirror_core.spice
.param vdd=1.2 vdd_dig=1.2
.param code=8
.param iref=100n
* A shunt of 1 TOhm on every node moves no current by more than 2 pA.
.option method=gear reltol=1e-4 rshunt=1e12

* The ratio comes from a transient that starts with every node at 0 V, ramps the
* supplies, writes the cells and lets each state settle, so no operating point is
* needed. States, 10 us each after a 50 us start: pedestal alone at the deck's code,
* 16 cells, 16 cells at code 15, the pedestal at code 15, the pedestal at code 0,
* 16 cells at code 0. Each reading is the average over the last 1 us of its state.
.param t_on=50u t_state=10u

* supplies
vdda vdda 0 pwl(0 0 1u {vdd})
vdd vdd 0 pwl(0 0 1u {vdd_dig})

* row enable, on in the 2nd, 3rd and 6th states
vs_en s_en 0 pwl(0 0 {t_on} 0 {t_on+0.2n} {vdd_dig} {t_on+2*t_state} {vdd_dig}
+ {t_on+2*t_state+0.2n} 0 {t_on+4*t_state} 0 {t_on+4*t_state+0.2n} {vdd_dig})

* trim bits of the deck's code, all on in the 3rd and 4th states, all off after
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vs_trim3 s_trim3 0 pwl(0 0 1u {vdd_dig*bit3} {t_on+t_state} {vdd_dig*bit3} {t_on+t_state+0.2n} {vdd_dig}
+ {t_on+3*t_state} {vdd_dig} {t_on+3*t_state+0.2n} 0)
vs_trim2 s_trim2 0 pwl(0 0 1u {vdd_dig*bit2} {t_on+t_state} {vdd_dig*bit2} {t_on+t_state+0.2n} {vdd_dig}
+ {t_on+3*t_state} {vdd_dig} {t_on+3*t_state+0.2n} 0)
vs_trim1 s_trim1 0 pwl(0 0 1u {vdd_dig*bit1} {t_on+t_state} {vdd_dig*bit1} {t_on+t_state+0.2n} {vdd_dig}
+ {t_on+3*t_state} {vdd_dig} {t_on+3*t_state+0.2n} 0)
vs_trim0 s_trim0 0 pwl(0 0 1u {vdd_dig*bit0} {t_on+t_state} {vdd_dig*bit0} {t_on+t_state+0.2n} {vdd_dig}
+ {t_on+3*t_state} {vdd_dig} {t_on+3*t_state+0.2n} 0)

.include column_dc.sp

* Hold both outputs at VR + 0.19 V through ammeters. The follower keeps their
* current off VR.
ewin win 0 vr 0 1
vwin mid win 0.19
vout_p outp mid 0
vout_n mid outn 0

.tran 20n 100u 0 100n uic

.control
set num_threads=1
save i(vout_p) i(vout_n) v(vdda) v(mid)
run

* average of the last microsecond of each state
meas tran outp_pedestal avg i(vout_p) from=49u to=50u
meas tran outp_full avg i(vout_p) from=59u to=60u
meas tran outn_full avg i(vout_n) from=59u to=60u
meas tran outp_full15 avg i(vout_p) from=69u to=70u
meas tran outn_full15 avg i(vout_n) from=69u to=70u
meas tran outp_pedestal15 avg i(vout_p) from=79u to=80u
meas tran outp_pedestal0 avg i(vout_p) from=89u to=90u
meas tran outp_full0 avg i(vout_p) from=99u to=100u
meas tran outn_full0 avg i(vout_n) from=99u to=100u
meas tran vdda_end find v(vdda) at=100u
meas tran mid_end find v(mid) at=100u

* figures
let i_outp0 = outp_pedestal
let vdda_v = vdda_end
let window_mid = mid_end
let i_outp16 = outp_full
let i_outn = outn_full
let ratio = (outp_full - outp_pedestal) / (4 * outn_full)
let ratio_code15 = (outp_full15 - outp_pedestal15) / (4 * outn_full15)
let ratio_code0 = (outp_full0 - outp_pedestal0) / (4 * outn_full0)
print i_outp0 vdda_v window_mid i_outp16 i_outn ratio ratio_code15 ratio_code0
.endc
.end
