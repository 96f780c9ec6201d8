* comparator offset and kickback
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/vr_buffer.spice
.include ../cells/vr_ref.spice
.include ../cells/integrator.spice
.include ../cells/comparator.spice
.param vdd=1.2
.param iu=100n
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17

* INT and VREF are reset to VRST, INT is pulled about 10 mV below VREF by OUTN for two
* cycles, then charged by 4 nA plus what the output resistance adds (about 12 nA in all), so
* it climbs about 0.15 mV a cycle across VREF.

* logic through kit cells
vclk clk_in 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
vrst rst_in 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
vdis dis_in 0 pwl(0 0 2u 0 2.0002u {vdd} 2.2u {vdd} 2.2002u 0)
vchg chg_in 0 pwl(0 0 2.2u 0 2.2002u {vdd})
xbclk clk clk_in vdd 0 sg13g2_buf_1
xbrst rst rst_in vdd 0 sg13g2_buf_1
xbdis dis dis_in vdd 0 sg13g2_buf_1
xbchg chg chg_in vdd 0 sg13g2_buf_1

* mirror outputs
iout vdda outp dc 4n
rout vdda outp 100meg
cout outp 0 50f
iin outn 0 dc {4*iu}
rin outn 0 100meg
cin outn 0 50f

xvr vr vrst vdmp vdda 0 vr_ref
xint outp outn chg dis rst vrst vdmp int vref vdda 0 integrator
xcmp int vref clk out vdda_comp 0 comparator

* the comparator's next stage, the logic's input cell, and the column's wire loads
xlogic cmp out vdd 0 sg13g2_inv_1
cw_int int 0 10f
cw_vref vref 0 10f

* supplies, at the corner's levels; the comparator on a source of its own, so its current is read alone
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vcomp vdda_comp 0 {vdd}

.save v(int) v(vref) v(clk) v(out) v(vdda) i(vcomp)
.tran 1n 16u

.control
run
let half = 0.5*v(vdda)[0]

* first decision that flips, after INT was pulled low
meas tran t_flip when v(out)=half rise=1 td=2.5u
let t_open = t_flip - 50e-9
meas tran t_edge when v(clk)=half fall=1 td=$&t_open
let t_before = t_edge - 1e-9
meas tran int_edge find v(int) at=$&t_before
meas tran vr_edge find v(vref) at=$&t_before
let offset_mv = 1000*(int_edge - vr_edge)
let delay_ns = 1e9*(t_flip - t_edge)

* kickback, eval against reset, one cycle before the flip
let t_reset = t_edge - 105e-9
let t_eval = t_edge - 55e-9
let t_ramp = t_edge - 205e-9
meas tran int_reset find v(int) at=$&t_reset
meas tran int_eval find v(int) at=$&t_eval
meas tran int_ramp find v(int) at=$&t_ramp
meas tran vr_reset find v(vref) at=$&t_reset
meas tran vr_eval find v(vref) at=$&t_eval
let ramp_mv = 1000*(int_reset - int_ramp)
let kick_inp_mv = 1000*(int_reset - int_eval) + ramp_mv/2
let kick_inn_mv = 1000*(vr_reset - vr_eval)
let kick_diff_mv = kick_inp_mv - kick_inn_mv

* supply of the comparator alone, 10 MHz
meas tran i_comp avg i(vcomp) from=3u to=15u
let power_uw = -1e6*i_comp*v(vdda)[0]

print offset_mv delay_ns ramp_mv kick_inp_mv kick_inn_mv kick_diff_mv power_uw
.endc
.end
