* VRST and VDMP buffer loop gains
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/vr_buffer.spice
.include ../cells/vr_ref.spice
.include ../cells/integrator.spice
.param vdd=1.2
.param iu=100n
.option method=gear reltol=1e-4

* Each buffer follows VR with unity feedback, so the loop gain is T = H/(1 - H),
* where H is VRST (or VDMP) over VR with VR driven from outside. VRST is
* loaded by INT and VREF with RST closed and by nothing but the open switches
* with RST open; VDMP takes both dumps (CHG and DIS low), with 1 or 17 units from OUTP.

vdda vdda 0 {vdd}
vhigh high 0 {vdd}

* mirror outputs: current, output resistance, output capacitance
.subckt dumps outp outn vdda units=1
iout vdda outp dc {units*iu}
rout vdda outp 100meg
cout outp 0 50f
iin outn 0 dc {4*iu}
rin outn 0 100meg
cin outn 0 50f
.ends dumps

* RST closed, 0 cells (1 unit from OUTP)
vrc0 vrc0 0 dc {0.32*vdd} ac 1
xrc0 vrc0 vstc0 vdmc0 vdda 0 vr_ref
xic0 opc0 onc0 0 0 high vstc0 vdmc0 intc0 refc0 vdda 0 integrator
xdc0 opc0 onc0 vdda dumps units=1

* RST closed, 16 cells
vrc16 vrc16 0 dc {0.32*vdd} ac 1
xrc16 vrc16 vstc16 vdmc16 vdda 0 vr_ref
xic16 opc16 onc16 0 0 high vstc16 vdmc16 intc16 refc16 vdda 0 integrator
xdc16 opc16 onc16 vdda dumps units=17

* RST open, 0 cells
vro0 vro0 0 dc {0.32*vdd} ac 1
xro0 vro0 vsto0 vdmo0 vdda 0 vr_ref
xio0 opo0 ono0 0 0 0 vsto0 vdmo0 into0 refo0 vdda 0 integrator
xdo0 opo0 ono0 vdda dumps units=1
rint0 into0 0 1g
rref0 refo0 0 1g

* RST open, 16 cells
vro16 vro16 0 dc {0.32*vdd} ac 1
xro16 vro16 vsto16 vdmo16 vdda 0 vr_ref
xio16 opo16 ono16 0 0 0 vsto16 vdmo16 into16 refo16 vdda 0 integrator
xdo16 opo16 ono16 vdda dumps units=17
rint16 into16 0 1g
rref16 refo16 0 1g

.control
ac dec 40 10 100meg
let h = v(vstc0)/v(vrc0)
let loop_vrst_closed_0 = h/(1-h)
let h = v(vstc16)/v(vrc16)
let loop_vrst_closed_16 = h/(1-h)
let h = v(vsto0)/v(vro0)
let loop_vrst_open_0 = h/(1-h)
let h = v(vsto16)/v(vro16)
let loop_vrst_open_16 = h/(1-h)
let h = v(vdmc0)/v(vrc0)
let loop_vdmp_1unit = h/(1-h)
let h = v(vdmc16)/v(vrc16)
let loop_vdmp_17units = h/(1-h)
set wr_singlescale
set wr_vecnames
wrdata loops.txt loop_vrst_closed_0 loop_vrst_closed_16 loop_vrst_open_0 loop_vrst_open_16 loop_vdmp_1unit loop_vdmp_17units
.endc
.end
