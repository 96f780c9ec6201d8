* settle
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
.include ../cells/integrator.spice
.param vdd=1.2 vdd_dig=1.2
.param t_step=1.5u
.option method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}

* bench current source: 100 nA, 10 GOhm output resistance, 2 pF of pin and cable
vbench bench 0 {vdd}
iref bench iref 100n
rref iref 0 10g
cref iref 0 2p

* biases, reference, read-out and integrator
xbias iref rwlref rwlh vdda 0 rwl_bias
xmirror_bias rwlref vbp vbn vdda 0 mirror_bias
xvr vr vrst vdmp vdda 0 vr_ref
xref rwlh rblr rbl vdda 0 ref_bank
xtrim trim3 trim2 trim1 trim0 vbp tg3 tg2 tg1 tg0 vdda 0 trim_switch
xcore rbl rblr outp_core outn vbp vbn tg3 tg2 tg1 tg0 vdda 0 mirror_core
xint outp outn chg dis rst vrst vdmp int vref vdda 0 integrator

* column output current, measured on its way to the VRST dump
vout_p outp_core outp 0

* code 8, settle phase (RST high, CHG and DIS low), all through kit buffers
vs_trim3 s_trim3 0 {vdd_dig}
vs_low s_low 0 0
vs_rst s_rst 0 {vdd_dig}
xpin_trim3 trim3 s_trim3 vdd 0 sg13g2_buf_1
xpin_trim2 trim2 s_low vdd 0 sg13g2_buf_1
xpin_trim1 trim1 s_low vdd 0 sg13g2_buf_1
xpin_trim0 trim0 s_low vdd 0 sg13g2_buf_1
xpin_chg chg s_low vdd 0 sg13g2_buf_1
xpin_dis dis s_low vdd 0 sg13g2_buf_1
xpin_rst rst s_rst vdd 0 sg13g2_buf_1

* Write 1 into every cell. The write wordlines are high at the operating point
* and fall at 0.2 us, long before the step.
vs_wwl s_wwl 0 pwl(0 {vdd_dig} 0.2u {vdd_dig} 0.2002u 0)
vs_wbl s_wbl 0 {vdd_dig}
vs_wblb s_wblb 0 0
xpin_wwl wwl s_wwl vdd 0 sg13g2_buf_1
xpin_wbl wbl s_wbl vdd 0 sg13g2_buf_16
xpin_wblb wblb s_wblb vdd 0 sg13g2_buf_16

* nine rows on, the ninth switched on at t_step
vs_en0 s_en0 0 {vdd_dig}
xpin_en0 en0 s_en0 vdd 0 sg13g2_buf_1
xdriver0 en0 rwlh rwl0 vdd 0 rwl_driver
xcell0 wwl wbl wblb rwl0 rbl vdd 0 cim_cell
cw_rwl0 rwl0 0 4f

vs_en1 s_en1 0 {vdd_dig}
xpin_en1 en1 s_en1 vdd 0 sg13g2_buf_1
xdriver1 en1 rwlh rwl1 vdd 0 rwl_driver
xcell1 wwl wbl wblb rwl1 rbl vdd 0 cim_cell
cw_rwl1 rwl1 0 4f

vs_en2 s_en2 0 {vdd_dig}
xpin_en2 en2 s_en2 vdd 0 sg13g2_buf_1
xdriver2 en2 rwlh rwl2 vdd 0 rwl_driver
xcell2 wwl wbl wblb rwl2 rbl vdd 0 cim_cell
cw_rwl2 rwl2 0 4f

vs_en3 s_en3 0 {vdd_dig}
xpin_en3 en3 s_en3 vdd 0 sg13g2_buf_1
xdriver3 en3 rwlh rwl3 vdd 0 rwl_driver
xcell3 wwl wbl wblb rwl3 rbl vdd 0 cim_cell
cw_rwl3 rwl3 0 4f

vs_en4 s_en4 0 {vdd_dig}
xpin_en4 en4 s_en4 vdd 0 sg13g2_buf_1
xdriver4 en4 rwlh rwl4 vdd 0 rwl_driver
xcell4 wwl wbl wblb rwl4 rbl vdd 0 cim_cell
cw_rwl4 rwl4 0 4f

vs_en5 s_en5 0 {vdd_dig}
xpin_en5 en5 s_en5 vdd 0 sg13g2_buf_1
xdriver5 en5 rwlh rwl5 vdd 0 rwl_driver
xcell5 wwl wbl wblb rwl5 rbl vdd 0 cim_cell
cw_rwl5 rwl5 0 4f

vs_en6 s_en6 0 {vdd_dig}
xpin_en6 en6 s_en6 vdd 0 sg13g2_buf_1
xdriver6 en6 rwlh rwl6 vdd 0 rwl_driver
xcell6 wwl wbl wblb rwl6 rbl vdd 0 cim_cell
cw_rwl6 rwl6 0 4f

vs_en7 s_en7 0 {vdd_dig}
xpin_en7 en7 s_en7 vdd 0 sg13g2_buf_1
xdriver7 en7 rwlh rwl7 vdd 0 rwl_driver
xcell7 wwl wbl wblb rwl7 rbl vdd 0 cim_cell
cw_rwl7 rwl7 0 4f

vs_en8 s_en8 0 pwl(0 0 {t_step} 0 {t_step+0.2n} {vdd_dig})
xpin_en8 en8 s_en8 vdd 0 sg13g2_buf_1
xdriver8 en8 rwlh rwl8 vdd 0 rwl_driver
xcell8 wwl wbl wblb rwl8 rbl vdd 0 cim_cell
cw_rwl8 rwl8 0 4f

* the other seven rows, off, as the column holds them
vs_off s_off 0 0
xpin_en9 en9 s_off vdd 0 sg13g2_buf_1
xdriver9 en9 rwlh rwl9 vdd 0 rwl_driver
xcell9 wwl wbl wblb rwl9 rbl vdd 0 cim_cell
cw_rwl9 rwl9 0 4f

xpin_en10 en10 s_off vdd 0 sg13g2_buf_1
xdriver10 en10 rwlh rwl10 vdd 0 rwl_driver
xcell10 wwl wbl wblb rwl10 rbl vdd 0 cim_cell
cw_rwl10 rwl10 0 4f

xpin_en11 en11 s_off vdd 0 sg13g2_buf_1
xdriver11 en11 rwlh rwl11 vdd 0 rwl_driver
xcell11 wwl wbl wblb rwl11 rbl vdd 0 cim_cell
cw_rwl11 rwl11 0 4f

xpin_en12 en12 s_off vdd 0 sg13g2_buf_1
xdriver12 en12 rwlh rwl12 vdd 0 rwl_driver
xcell12 wwl wbl wblb rwl12 rbl vdd 0 cim_cell
cw_rwl12 rwl12 0 4f

xpin_en13 en13 s_off vdd 0 sg13g2_buf_1
xdriver13 en13 rwlh rwl13 vdd 0 rwl_driver
xcell13 wwl wbl wblb rwl13 rbl vdd 0 cim_cell
cw_rwl13 rwl13 0 4f

xpin_en14 en14 s_off vdd 0 sg13g2_buf_1
xdriver14 en14 rwlh rwl14 vdd 0 rwl_driver
xcell14 wwl wbl wblb rwl14 rbl vdd 0 cim_cell
cw_rwl14 rwl14 0 4f

xpin_en15 en15 s_off vdd 0 sg13g2_buf_1
xdriver15 en15 rwlh rwl15 vdd 0 rwl_driver
xcell15 wwl wbl wblb rwl15 rbl vdd 0 cim_cell
cw_rwl15 rwl15 0 4f

* estimated wire loads, as in the column netlist
cw_rbl rbl 0 20f
cw_rblr rblr 0 8f
cw_rwlh rwlh 0 12f
cw_rwlref rwlref 0 6f
cw_outp outp_core 0 8f
cw_outn outn 0 8f
cw_int int 0 10f
cw_vref vref 0 10f
cw_vr vr 0 10f
cw_vrst vrst 0 10f
cw_vdmp vdmp 0 10f
cw_vbp vbp 0 6f
cw_vbn vbn 0 6f

* Limit the step to 2 ns rather than the 0.2 ns that ngspice takes by default from this tstep: the
* settling spans about 100 ns, and the finer step gave the same figure to 0.1 ns for 13 times the CPU.
.tran 0.2n 3u 0 2n

.control
set num_threads=1
save i(vout_p) v(en8)
run
let i_outp = i(vout_p)
let en = v(en8)
set wr_singlescale
set wr_vecnames
wrdata settle.txt i_outp en
.endc
.end
