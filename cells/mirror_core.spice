* mirror_core
.subckt mirror_core RBL RBLR OUTP OUTN VBP VBN TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSS

* column mirror, one unit finger is w=0.34u l=3.4u
xmf_col d_col RBL VDDA VDDA sg13_lv_pmos w=2u l=1u $ V_SG at 2 units keeps M1 out of triode at ff_70C, Mf in triode above 12 units at ss_0C
xm1_col RBL VBP d_col VDDA sg13_lv_pmos w=8.5u l=3.4u ng=25 $ 25 units, gm/ID 14.6 and V_DSAT 0.14 V at 1.7 uA at ss_0C, 29 um2, the most area that c_d/gm1 of 30 ns allows
xm2_col OUTP VBP d_col VDDA sg13_lv_pmos w=7.82u l=3.4u ng=23 $ 23 units, ratio 0.92 with every trim step off

* trim array, 8 4 2 1 percent of M1
xt3 OUTP tg3 d_col VDDA sg13_lv_pmos w=0.68u l=3.4u ng=2 $ 2 units, 8%
xt2 OUTP tg2 d_col VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ 1 unit, 4%
xt1a OUTP tg1 t1 VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ unit width at twice the length, 2%
xt1b t1 tg1 d_col VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ second finger of the 2% series pair
xt0a OUTP tg0 t0a VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ unit width at four times the length, 1%
xt0b t0a tg0 t0b VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ series finger of the 1% step
xt0c t0b tg0 t0c VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ series finger of the 1% step
xt0d t0c tg0 d_col VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ series finger of the 1% step

* trim gate switches, gate to VBP when on and to VDDA when off
xinv3n trim3_b TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ local complement, logic only
xinv3p trim3_b TRIM3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ local complement, logic only
xpass3n VBP TRIM3 tg3 VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel to cut leakage from tg3 into VBP when off
xpass3p VBP trim3_b tg3 VDDA sg13_lv_pmos w=0.3u l=0.5u $ passes VBP where the NMOS is weak
xoff3 tg3 TRIM3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ holds the gate at VDDA when the step is off
xinv2n trim2_b TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ local complement, logic only
xinv2p trim2_b TRIM2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ local complement, logic only
xpass2n VBP TRIM2 tg2 VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel to cut leakage into VBP
xpass2p VBP trim2_b tg2 VDDA sg13_lv_pmos w=0.3u l=0.5u $ passes VBP where the NMOS is weak
xoff2 tg2 TRIM2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ holds the gate at VDDA when the step is off
xinv1n trim1_b TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ local complement, logic only
xinv1p trim1_b TRIM1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ local complement, logic only
xpass1n VBP TRIM1 tg1 VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel to cut leakage into VBP
xpass1p VBP trim1_b tg1 VDDA sg13_lv_pmos w=0.3u l=0.5u $ passes VBP where the NMOS is weak
xoff1 tg1 TRIM1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ holds the gate at VDDA when the step is off
xinv0n trim0_b TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ local complement, logic only
xinv0p trim0_b TRIM0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ local complement, logic only
xpass0n VBP TRIM0 tg0 VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel to cut leakage into VBP
xpass0p VBP trim0_b tg0 VDDA sg13_lv_pmos w=0.3u l=0.5u $ passes VBP where the NMOS is weak
xoff0 tg0 TRIM0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ holds the gate at VDDA when the step is off

* reference mirror, 25 units of two fingers wide by two fingers long
xmf_ref d_ref RBLR VDDA VDDA sg13_lv_pmos w=0.9u l=1u $ 8/18 of the column Mf, so RBLR meets RBL near 8 cells
xm1_ref_a RBLR VBP m1_ref VDDA sg13_lv_pmos w=17u l=3.4u ng=50 $ drain half of M1, same density as the column at 4 units
xm1_ref_b m1_ref VBP d_ref VDDA sg13_lv_pmos w=17u l=3.4u ng=50 $ source half, 4x the column area, because gm/ID is 21 at 4 units
xm2_ref_a nin VBP m2_ref VDDA sg13_lv_pmos w=17u l=3.4u ng=50 $ drain half of M2, ratio 1
xm2_ref_b m2_ref VBP d_ref VDDA sg13_lv_pmos w=17u l=3.4u ng=50 $ source half of M2

* NMOS mirror, each side three 10u fingers in series
xmf_n d_n nin VSS VSS sg13_lv_nmos w=0.6u l=10u $ W/L 0.06 lifts the input near mid-window, so M1n and M2n see alike V_DS
xm1_n_a nin VBN m1_n1 VSS sg13_lv_nmos w=5u l=10u $ drain finger, the series stack lowers the output conductance
xm1_n_b m1_n1 VBN m1_n2 VSS sg13_lv_nmos w=5u l=10u $ middle finger, 150 um2 in all for the ratio sigma
xm1_n_c m1_n2 VBN d_n VSS sg13_lv_nmos w=5u l=10u $ source finger
xm2_n_a OUTN VBN m2_n1 VSS sg13_lv_nmos w=5u l=10u $ drain finger of M2n
xm2_n_b m2_n1 VBN m2_n2 VSS sg13_lv_nmos w=5u l=10u $ middle finger of M2n
xm2_n_c m2_n2 VBN d_n VSS sg13_lv_nmos w=5u l=10u $ source finger of M2n

* damping capacitance on the three mirror inputs
xc_col RBL VDDA cap_cmim w=10u l=10u $ with the Mf gate and the bitline, half of c_d of the column
xc_ref RBLR VDDA cap_cmim w=18u l=18u $ half of c_d of the reference mirror
xc_n nin VSS cap_cmim w=20u l=20u $ half of c_d of the NMOS mirror

* dummies at the array ends
xdp1 VDDA VDDA VDDA VDDA sg13_lv_pmos w=0.68u l=3.4u ng=2 $ end dummies of the PMOS array
xdp2 VDDA VDDA VDDA VDDA sg13_lv_pmos w=0.68u l=3.4u ng=2 $ end dummies of the PMOS array
xdn1 VSS VSS VSS VSS sg13_lv_nmos w=5u l=10u $ end dummy of the NMOS array
xdn2 VSS VSS VSS VSS sg13_lv_nmos w=5u l=10u $ end dummy of the NMOS array

* estimated wire loads, 0.2 fF/um of Metal2
cw_d_col d_col VSS 20f $ 100 um along the column mirror and the trim array
cw_d_ref d_ref VSS 20f $ 100 um along the reference mirror's source halves
cw_d_n d_n VSS 10f $ 50 um along the NMOS mirror
.ends mirror_core
