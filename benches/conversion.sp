column-tally conversion: a pattern written in the power-up wait, then back-to-back frames through the whole column
.include ../netlists/macro.spice
.include column_bench.sp
.include conversion_stimulus.sp

* power-up with the integrator discharged
.ic v(xdut.xcol.int)=0

.control
set num_threads=1
* INT and VREF for the zero-cell residue and the datasheet's curve, the supplies for the post's check of the corner
save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(valid) v(ovf) i(vdda)
+ v(xdut.xcol.int) v(xdut.xcol.vref) v(vdda) v(vdd)
run
set wr_singlescale
set wr_vecnames
let i_vdda = i(vdda)
let int = v(xdut.xcol.int)
let reference = v(xdut.xcol.vref)
let supply_analog = v(vdda)
let supply_logic = v(vdd)
wrdata conversion.txt count0 count1 count2 count3 count4 count5 count6 valid ovf i_vdda int reference supply_analog supply_logic
.endc
.end
