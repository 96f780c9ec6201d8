* mirror_dc
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/trim_switch.spice
.include ../cells/mirror_core.spice
.include ../cells/mirror_bias.spice
.param vdd=1.2
.option method=gear reltol=1e-4

* read-port stand-in for a cell, the reference and the pedestal
.subckt read_port rbl rwl q vss
xq rbl q mid vss sg13_lv_nmos w=0.15u l=0.5u
xu mid rwl low vss sg13_lv_nmos w=0.3u l=10u
xl low rwl vss vss sg13_lv_nmos w=0.3u l=10u
.ends read_port

* supply and unit current
vdda vdda 0 {vdd}
iref vdda rwlref 100n
* the bench source's 10 GOhm and 2 pF, as in the column benches
rref rwlref 0 10g
cref rwlref 0 2p
xreplica rwlref rwlref vdda 0 read_port

* device under test
xbias rwlref vbp vbn vdda 0 mirror_bias
xtrim trim3 trim2 trim1 trim0 vbp tg3 tg2 tg1 tg0 vdda 0 trim_switch
xcore rbl rblr outp outn vbp vbn tg3 tg2 tg1 tg0 vdda 0 mirror_core

* trim code 8; a step turns on when its source is set to 0
vtrim3 trim3 0 {vdd}
vtrim2 vdda trim2 {vdd}
vtrim1 vdda trim1 {vdd}
vtrim0 vdda trim0 {vdd}

* outputs held at mid-window
voutp outp 0 {0.32*vdd+0.19}
voutn outn 0 {0.32*vdd+0.19}

* reference bank and pedestal
vsense_ref rblr ref_cells 0
xref0 ref_cells rwlref vdda 0 read_port
xref1 ref_cells rwlref vdda 0 read_port
xref2 ref_cells rwlref vdda 0 read_port
xref3 ref_cells rwlref vdda 0 read_port
vsense_col rbl col_cells 0
vped qped 0 {vdd}
xped col_cells rwlref qped 0 read_port

* sixteen cells, each switched by its Q gate
vq0 q0 0 {vdd}
vq1 q1 0 {vdd}
vq2 q2 0 {vdd}
vq3 q3 0 {vdd}
vq4 q4 0 {vdd}
vq5 q5 0 {vdd}
vq6 q6 0 {vdd}
vq7 q7 0 {vdd}
vq8 q8 0 {vdd}
vq9 q9 0 {vdd}
vq10 q10 0 {vdd}
vq11 q11 0 {vdd}
vq12 q12 0 {vdd}
vq13 q13 0 {vdd}
vq14 q14 0 {vdd}
vq15 q15 0 {vdd}
xcell0 col_cells rwlref q0 0 read_port
xcell1 col_cells rwlref q1 0 read_port
xcell2 col_cells rwlref q2 0 read_port
xcell3 col_cells rwlref q3 0 read_port
xcell4 col_cells rwlref q4 0 read_port
xcell5 col_cells rwlref q5 0 read_port
xcell6 col_cells rwlref q6 0 read_port
xcell7 col_cells rwlref q7 0 read_port
xcell8 col_cells rwlref q8 0 read_port
xcell9 col_cells rwlref q9 0 read_port
xcell10 col_cells rwlref q10 0 read_port
xcell11 col_cells rwlref q11 0 read_port
xcell12 col_cells rwlref q12 0 read_port
xcell13 col_cells rwlref q13 0 read_port
xcell14 col_cells rwlref q14 0 read_port
xcell15 col_cells rwlref q15 0 read_port

.control
set num_threads=1

* measure 17 units, then 9, then the pedestal alone, then no input
op
let ratio = i(voutp) / i(vsense_col)
let ratio_ref = -i(voutn) / i(vsense_ref)
let outp_na = i(voutp) * 1e9
let outn_na = -i(voutn) * 1e9
let vsd_m1 = v(xcore.d_col) - v(rbl)
let vsd_mf = v(vdda) - v(xcore.d_col)
let window_top = 0.32 * v(vdda) + 0.45
let window_mid = 0.32 * v(vdda) + 0.19
let sweep_start = window_mid - 0.3
set ratio_u17 = $&ratio
set ratio_ref = $&ratio_ref
set outp_na_u17 = $&outp_na
set outn_na = $&outn_na
set rbl_u17 = $&v(rbl)
set rblr_v = $&v(rblr)
set vsd_m1_u17 = $&vsd_m1
set vsd_mf_u17 = $&vsd_mf
set vbp_v = $&v(vbp)
set vbn_v = $&v(vbn)
set vdd_v = $&v(vdda)
set window_top = $&window_top
set window_mid = $&window_mid
set sweep_start = $&sweep_start
alter vq8 dc=0
alter vq9 dc=0
alter vq10 dc=0
alter vq11 dc=0
alter vq12 dc=0
alter vq13 dc=0
alter vq14 dc=0
alter vq15 dc=0
op
let ratio = i(voutp) / i(vsense_col)
set ratio_u9 = $&ratio
alter vq0 dc=0
alter vq1 dc=0
alter vq2 dc=0
alter vq3 dc=0
alter vq4 dc=0
alter vq5 dc=0
alter vq6 dc=0
alter vq7 dc=0
op
let ratio = i(voutp) / i(vsense_col)
let outp_na = i(voutp) * 1e9
let vsd_m1 = v(xcore.d_col) - v(rbl)
set ratio_u1 = $&ratio
set pedestal_na = $&outp_na
set rbl_u1 = $&v(rbl)
set vsd_m1_u1 = $&vsd_m1
alter vped dc=0
op
let outp_na = i(voutp) * 1e9
set floor_na = $&outp_na

* sweep OUTP at 17 units and code 15
alter vped dc=$vdd_v
alter vq0 dc=$vdd_v
alter vq1 dc=$vdd_v
alter vq2 dc=$vdd_v
alter vq3 dc=$vdd_v
alter vq4 dc=$vdd_v
alter vq5 dc=$vdd_v
alter vq6 dc=$vdd_v
alter vq7 dc=$vdd_v
alter vq8 dc=$vdd_v
alter vq9 dc=$vdd_v
alter vq10 dc=$vdd_v
alter vq11 dc=$vdd_v
alter vq12 dc=$vdd_v
alter vq13 dc=$vdd_v
alter vq14 dc=$vdd_v
alter vq15 dc=$vdd_v
alter vtrim2 dc=0
alter vtrim1 dc=0
alter vtrim0 dc=0
dc voutp $sweep_start $vdd_v 0.002
let iout = i(voutp)
meas dc iout_mid find iout at=$window_mid
let error = abs(iout / iout_mid - 1)
let above = (v(outp) gt $window_mid) * (error gt 1e-3)
meas dc outp_limit find v(outp) when above=0.5 rise=1
meas dc iout_top find iout at=$window_top
let compliance_margin = outp_limit - $window_top
let droop = 100 * (iout_top / iout_mid - 1)
set compliance_top = $&outp_limit
set droop_window_pct = $&droop
set compliance_margin = $&compliance_margin

* report
echo "pedestal_na = $pedestal_na"
echo "floor_na = $floor_na"
echo "ratio_u1 = $ratio_u1"
echo "ratio_u9 = $ratio_u9"
echo "ratio_u17 = $ratio_u17"
echo "ratio_ref = $ratio_ref"
echo "outp_na_u17 = $outp_na_u17"
echo "outn_na = $outn_na"
echo "compliance_top = $compliance_top"
echo "window_top = $window_top"
echo "compliance_margin = $compliance_margin"
echo "droop_window_pct = $droop_window_pct"
echo "rbl_u1 = $rbl_u1"
echo "rbl_u17 = $rbl_u17"
echo "rblr = $rblr_v"
echo "vsd_m1_u1 = $vsd_m1_u1"
echo "vsd_m1_u17 = $vsd_m1_u17"
echo "vsd_mf_u17 = $vsd_mf_u17"
echo "vbp = $vbp_v"
echo "vbn = $vbn_v"
.endc
.end
