* whole-column bench circuit

* supplies
* The including deck sets vdd and vdd_dig after this file, at its corner's levels, and checks them in
* its record.
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}

* bench current source: 100 nA, 10 GOhm output resistance, 2 pF of pin and cable
vbench bench 0 {vdd}
.param iref=100n
iref bench iref {iref}
rref iref 0 10g
cref iref 0 2p

* clock, behind the same source resistance as the other pins
* ngspice cuts the step after each breakpoint to a tenth of the step before it. A kit inverter's output
* edge held that step near 20 ps to the end of the source's edge, where the linear edge lets it grow, so
* an idle clock edge takes about 18 points instead of 24.
vs_clk s_clk 0 pulse(0 {vdd_dig} 50n 0.2n 0.2n 49.8n 100n)
rpin_clk s_clk clk 1k

* end of each rising clock edge, as a breakpoint
* ngspice's pulse source can drop the end of the edge that starts its period and step over the whole
* edge, so this source, which drives nothing, marks that corner from inside its own period.
vmark_clk mark_clk 0 pulse(0 0 0.2n 50n 0.2n 49.8n 100n)

* macro
xdut vdda vdd 0 iref clk rst_n start act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2
+ act1 act0 wen waddr3 waddr2 waddr1 waddr0 wdata trim3 trim2 trim1 trim0 count6 count5 count4 count3 count2
+ count1 count0 valid ovf busy column_tally

* output pin loads
cl_count6 count6 0 10f
cl_count5 count5 0 10f
cl_count4 count4 0 10f
cl_count3 count3 0 10f
cl_count2 count2 0 10f
cl_count1 count1 0 10f
cl_count0 count0 0 10f
cl_valid valid 0 10f
cl_ovf ovf 0 10f
cl_busy busy 0 10f

* power-up state of the cells
* Start every cell's latch cleared. The run starts from an operating point at full supply, where each
* latch balances at its metastable point, and the 16 identical cells then fell together in the reset's
* first 2 ns. At ss, 0 C and 1.2 V that fall met the reset edge, and Newton failed at every retry. Left
* free, the cells fell to Q low at tt and ss, and the pattern is written in the power-up wait.
.ic
+ v(xdut.xcol.xcell0.q)=0 v(xdut.xcol.xcell0.qb)={vdd_dig}
+ v(xdut.xcol.xcell1.q)=0 v(xdut.xcol.xcell1.qb)={vdd_dig}
+ v(xdut.xcol.xcell2.q)=0 v(xdut.xcol.xcell2.qb)={vdd_dig}
+ v(xdut.xcol.xcell3.q)=0 v(xdut.xcol.xcell3.qb)={vdd_dig}
+ v(xdut.xcol.xcell4.q)=0 v(xdut.xcol.xcell4.qb)={vdd_dig}
+ v(xdut.xcol.xcell5.q)=0 v(xdut.xcol.xcell5.qb)={vdd_dig}
+ v(xdut.xcol.xcell6.q)=0 v(xdut.xcol.xcell6.qb)={vdd_dig}
+ v(xdut.xcol.xcell7.q)=0 v(xdut.xcol.xcell7.qb)={vdd_dig}
+ v(xdut.xcol.xcell8.q)=0 v(xdut.xcol.xcell8.qb)={vdd_dig}
+ v(xdut.xcol.xcell9.q)=0 v(xdut.xcol.xcell9.qb)={vdd_dig}
+ v(xdut.xcol.xcell10.q)=0 v(xdut.xcol.xcell10.qb)={vdd_dig}
+ v(xdut.xcol.xcell11.q)=0 v(xdut.xcol.xcell11.qb)={vdd_dig}
+ v(xdut.xcol.xcell12.q)=0 v(xdut.xcol.xcell12.qb)={vdd_dig}
+ v(xdut.xcol.xcell13.q)=0 v(xdut.xcol.xcell13.qb)={vdd_dig}
+ v(xdut.xcol.xcell14.q)=0 v(xdut.xcol.xcell14.qb)={vdd_dig}
+ v(xdut.xcol.xcell15.q)=0 v(xdut.xcol.xcell15.qb)={vdd_dig}

* gear integration: with the default trapezoidal rule the slow corner stops on "timestep too small" at a
* clock edge. A shunt of 1 TOhm on every node, as in the ratio bench, lets mismatch samples pass the first
* clock edge, and moves no current by more than about 1 pA. Mismatch samples of the trim bench stopped
* just after the first clock edge on "trouble with node iref" or "xbias.rd", the replica's nodes, at every
* retry down to 6e-20 s. They run through with gmin at 1e-15 in place of 1e-12, which is also closer to
* the nA currents of the column, and with a shunt capacitor on every node, far below any wire load;
* itl4=200 passes the nominal deck's first clock edge, which stopped at any itl4 up to 100. The shunt is
* 30 aF: runs stopped a few ns into a comparator decision, where every retry down to 6e-20 s failed, at
* fs_0C_1v08 and at ss with 1.32 V with 1 aF, and in a run of mismatch sample 5 at tt with 10 aF and the
* 48 um2 comparator pair; each ran through with the larger shunt.
.option method=gear rshunt=1e12 itl4=200 cshunt=3e-17 gmin=1e-15
.tran 50n {t_stop} 0 50n
