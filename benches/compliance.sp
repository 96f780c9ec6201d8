* compliance: the column mirror's output at the top of the integrator window
*
* 16 cells and the pedestal (17 units) at trim code 15, with IREF at the top of
* its pin range (105 nA) and the unit current at its +3 sigma spread. OUTP is
* swept from VR to 10 mV below VDDA; the knee is the first level, above
* VR + 0.29 V, where I(OUTP) falls 1% below the line through its values at
* VR + 0.09 V and VR + 0.29 V, which holds the channel-length modulation of M2.
* The window's top is what 17 such units put on a capacitor 10% low at code 15
* over 16 clock cycles. headroom_mv is the knee less that top.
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
* Every cell copies IREF through the replica, so the unit current's spread is applied
* to IREF: 3 sigma of the 17-unit column output at code 8 over 30 mismatch samples at
* tt (1.9%), which holds the replica-to-cell mismatch, the RWLH offset and the mirror.
.param unit_spread=1.057
.param iref={105n*unit_spread}
* A shunt of 1 TOhm on every node lets a few mismatch samples converge, and
* moves no current by more than 2 pA.
.option method=gear reltol=1e-4 rshunt=1e12

* one supply for the analog and the logic, so a run at another VDDA moves both
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}

* window top above VR: 17 units x 1.07 (code 15) x 1.6 us / (0.9 x 8 pF)
vtop top 0 {17*iref*1.07*1.6u/(0.9*8p)}

* code 15 and every row on
vs_trim3 s_trim3 0 {vdd}
vs_trim2 s_trim2 0 {vdd}
vs_trim1 s_trim1 0 {vdd}
vs_trim0 s_trim0 0 {vdd}
vs_en s_en 0 {vdd}

.include column_dc.sp

* Hold OUTN at VR + 0.19 V and sweep OUTP, each through an ammeter. The
* follower keeps their current off VR.
ewin win 0 vr 0 1
vwin mid win 0.19
vout_p outp mid 0
vhold hold win 0.19
vout_n hold outn 0

.control
set num_threads=1
op
let stop = 0.68 * v(vdda) - 0.01
dc vwin 0 $&stop 0.002
let above_vr = v(mid) - v(vr)
let i_outp = i(vout_p)
let window_top = v(top)
set wr_singlescale
set wr_vecnames
wrdata compliance.txt above_vr i_outp window_top
.endc
.end
