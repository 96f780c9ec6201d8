* zero offset: INT's reset level against the comparator's threshold
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/vr_buffer.spice
.include ../cells/vr_ref.spice
.include ../cells/integrator.spice
.include ../cells/comparator.spice
.param vdd=1.2 vdd_dig=1.2
.param iu=100n

* A StrongARM decision on a fraction of a mV needs reltol=1e-4: at the default, with trtol 7,
* the nominal threshold moved by 8 mV.
.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-17 gmin=1e-15

* RST opens at 1 us. CHG then lifts INT by lift_mv in 400 ns, and from 1.8 us DIS lowers
* it by 2 lift_mv over span cycles, while the comparator decides at each falling clock
* edge as in the count. The default spans the reset level -/+ 1 count in steps of 0.1.
.param lift_mv=5 span=20
.param t_open=1u t_charge=1.2u t_ramp=1.8u t_stop={t_ramp+(span+1)*100n}

* logic through kit cells, from sources behind 1 kOhm with 0.2 ns edges
vs_rst s_rst 0 pwl(0 {vdd_dig} {t_open} {vdd_dig} {t_open+0.2n} 0)
vs_chg s_chg 0 pwl(0 0 {t_charge} 0 {t_charge+0.2n} {vdd_dig} {t_charge+400n} {vdd_dig} {t_charge+400.2n} 0)
vs_dis s_dis 0 pwl(0 0 {t_ramp} 0 {t_ramp+0.2n} {vdd_dig})
vs_clk s_clk 0 pulse(0 {vdd_dig} 0 0.2n 0.2n 49.8n 100n)
vs_hold s_hold 0 pwl(0 {vdd_dig} {t_ramp} {vdd_dig} {t_ramp+0.2n} 0)
rpin_rst s_rst rst_in 1k
rpin_chg s_chg chg_in 1k
rpin_dis s_dis dis_in 1k
rpin_clk s_clk clk 1k
rpin_hold s_hold hold 1k
xbrst rst rst_in vdd 0 sg13g2_buf_1
xbchg chg chg_in vdd 0 sg13g2_buf_1
xbdis dis dis_in vdd 0 sg13g2_buf_1

* comparator clock, held high (the latch in reset) until the ramp, as in the macro
xclock cmpclk clk hold vdd 0 sg13g2_or2_1

* mirror outputs: current, output resistance, output capacitance
iout vdda outp dc {lift_mv*1m*8p/400n}
rout vdda outp 100meg
cout outp 0 50f
iin outn 0 dc {2*lift_mv/span*1m*8p/100n}
rin outn 0 100meg
cin outn 0 50f

* read-out as in the column netlist, the comparator loaded by the logic's input cell
xvr vr vrst vdmp vdda 0 vr_ref
xint outp outn chg dis rst vrst vdmp int vref vdda 0 integrator
xcmp int vref cmpclk out vdda 0 comparator
xlogic cmp out vdd 0 sg13g2_inv_1
cw_int int 0 10f
cw_vref vref 0 10f
cw_vr vr 0 10f
cw_vrst vrst 0 10f
cw_vdmp vdmp 0 10f
cw_cmpclk cmpclk 0 6f

* comparator's output latch set high, as the first decision above leaves it
* From the operating point the latch can rest at its balance point, where the first decision
* then stopped a mismatch sample with "timestep too small".
.ic v(xcmp.q)={vdd} v(xcmp.nq)=0

* supplies, at the corner's levels
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}

.tran 10n {t_stop} 0 10n

.control
set num_threads=1
save v(int) v(vref) v(chg) v(cmpclk) v(out) v(vdda) v(vdd)

* end at the first decision below the threshold
stop when time > 1.9u when v(out) < 0.45
run

set wr_singlescale
set wr_vecnames
let int = v(int)
let reference = v(vref)
let charge = v(chg)
let clock = v(cmpclk)
let decision = v(out)
let supply_analog = v(vdda)
let supply_logic = v(vdd)
wrdata zero_offset.txt int reference charge clock decision supply_analog supply_logic
.endc
.end
