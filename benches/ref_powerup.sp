* reference power-up: INT and VREF from 0 V to VRST after a supply ramp, with RST closed
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/vr_buffer.spice
.include ../cells/vr_ref.spice
.include ../cells/integrator.spice
.include ../cells/comparator.spice
.param vdd=1.2 vdd_dig=1.2
.param iu=100n
.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-17 gmin=1e-15

* Both supplies ramp from 0 V over 1 us. tally_ctrl holds RST high while RST_N is low, so RST
* follows VDD through a kit buffer; CHG and DIS stay low, and the comparator's clock stays high
* (its latch in reset), as in the power-up wait.
.param t_ramp=1u t_stop=30u

* logic through kit cells, their inputs tied as tally_ctrl holds them in reset
xbrst rst vdd vdd 0 sg13g2_buf_1
xbchg chg 0 vdd 0 sg13g2_buf_1
xbdis dis 0 vdd 0 sg13g2_buf_1
xbclk cmpclk vdd vdd 0 sg13g2_buf_1

* mirror outputs, dumped on VDMP in the wait: the pedestal's unit from the column mirror and the
* NMOS mirror's four, both rising with the supply, behind their output resistance and capacitance
iout vdda outp pwl(0 0 {t_ramp} {iu})
rout vdda outp 100meg
cout outp 0 50f
iin outn 0 pwl(0 0 {t_ramp} {4*iu})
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

* supplies, ramped to the corner's levels
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vdd vdd 0 pwl(0 0 {t_ramp} {vdd_dig})

.tran 10n {t_stop} 0 20n

.control
set num_threads=1
save v(int) v(vref) v(vdda) v(vdd)
run

set wr_singlescale
set wr_vecnames
let int = v(int)
let reference = v(vref)
let supply_analog = v(vdda)
let supply_logic = v(vdd)
wrdata ref_powerup.txt int reference supply_analog supply_logic
.endc
.end
