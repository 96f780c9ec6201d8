* mirror_core
.subckt mirror_core RBL RBLR OUTP OUTN VBP VBN TG3 TG2 TG1 TG0 VDDA VSS

* column mirror, one unit finger is w=0.34u l=3.4u
xmf_col d_col RBL VDDA VDDA sg13_lv_pmos w=2u l=1u $ V_SG at 2 units keeps M1 out of triode at ff_70C, Mf in triode above 12 units at ss_0C
xm1_col RBL VBP d_col VDDA sg13_lv_pmos w=8.5u l=3.4u ng=25 $ 25 units, gm/ID 14.6 and V_DSAT 0.14 V at 1.7 uA at ss_0C, 29 um2, the most area that c_d/gm1 of 30 ns allows
xm2_col OUTP VBP d_col VDDA sg13_lv_pmos w=7.82u l=3.4u ng=23 $ 23 units, ratio 0.92 with every trim step off

* trim array, 8 4 2 1 percent of M1
xt3 OUTP TG3 d_col VDDA sg13_lv_pmos w=0.68u l=3.4u ng=2 $ 2 units, 8%
xt2 OUTP TG2 d_col VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ 1 unit, 4%
xt1a OUTP TG1 t1 VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ unit width at twice the length, 2%
xt1b t1 TG1 d_col VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ second finger of the 2% series pair
xt0a OUTP TG0 t0a VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ unit width at four times the length, 1%
xt0b t0a TG0 t0b VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ series finger of the 1% step
xt0c t0b TG0 t0c VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ series finger of the 1% step
xt0d t0c TG0 d_col VDDA sg13_lv_pmos w=0.34u l=3.4u ng=1 $ series finger of the 1% step

* reference mirror, each device four stacks of two 3.4u gates in series
xmf_ref d_ref RBLR VDDA VDDA sg13_lv_pmos w=0.9u l=1u $ 8/18 of the column Mf, so RBLR meets RBL near 8 cells
xm1_ref_a1 RBLR VBP m1_ref1 VDDA sg13_lv_pmos w=4.25u l=3.4u $ 17u by 6.8u in all, same density as the column at 4 units
xm1_ref_b1 m1_ref1 VBP d_ref VDDA sg13_lv_pmos w=4.25u l=3.4u $ 4x the column's area, because gm/ID is 21 at 4 units
xm1_ref_a2 RBLR VBP m1_ref2 VDDA sg13_lv_pmos w=4.25u l=3.4u
xm1_ref_b2 m1_ref2 VBP d_ref VDDA sg13_lv_pmos w=4.25u l=3.4u
xm1_ref_a3 RBLR VBP m1_ref3 VDDA sg13_lv_pmos w=4.25u l=3.4u
xm1_ref_b3 m1_ref3 VBP d_ref VDDA sg13_lv_pmos w=4.25u l=3.4u
xm1_ref_a4 RBLR VBP m1_ref4 VDDA sg13_lv_pmos w=4.25u l=3.4u
xm1_ref_b4 m1_ref4 VBP d_ref VDDA sg13_lv_pmos w=4.25u l=3.4u
xm2_ref_a1 nin VBP m2_ref1 VDDA sg13_lv_pmos w=4.065u l=3.4u $ M2 at 0.957 of M1, so the count's slope at code 8 sits at the trim's centre
xm2_ref_b1 m2_ref1 VBP d_ref VDDA sg13_lv_pmos w=4.065u l=3.4u
xm2_ref_a2 nin VBP m2_ref2 VDDA sg13_lv_pmos w=4.065u l=3.4u
xm2_ref_b2 m2_ref2 VBP d_ref VDDA sg13_lv_pmos w=4.065u l=3.4u
xm2_ref_a3 nin VBP m2_ref3 VDDA sg13_lv_pmos w=4.065u l=3.4u
xm2_ref_b3 m2_ref3 VBP d_ref VDDA sg13_lv_pmos w=4.065u l=3.4u
xm2_ref_a4 nin VBP m2_ref4 VDDA sg13_lv_pmos w=4.065u l=3.4u
xm2_ref_b4 m2_ref4 VBP d_ref VDDA sg13_lv_pmos w=4.065u l=3.4u

* NMOS mirror, each side two stacks of three 10u gates in series
xmf_n d_n nin VSS VSS sg13_lv_nmos w=0.6u l=10u $ W/L 0.06 lifts the input near mid-window, so M1n and M2n see alike V_DS
xm1_n_a1 nin VBN m1_n1a VSS sg13_lv_nmos w=2.5u l=10u $ the series stack lowers the output conductance, 150 um2 in all for the ratio sigma
xm1_n_b1 m1_n1a VBN m1_n1b VSS sg13_lv_nmos w=2.5u l=10u
xm1_n_c1 m1_n1b VBN d_n VSS sg13_lv_nmos w=2.5u l=10u
xm1_n_a2 nin VBN m1_n2a VSS sg13_lv_nmos w=2.5u l=10u
xm1_n_b2 m1_n2a VBN m1_n2b VSS sg13_lv_nmos w=2.5u l=10u
xm1_n_c2 m1_n2b VBN d_n VSS sg13_lv_nmos w=2.5u l=10u
xm2_n_a1 OUTN VBN m2_n1a VSS sg13_lv_nmos w=2.5u l=10u
xm2_n_b1 m2_n1a VBN m2_n1b VSS sg13_lv_nmos w=2.5u l=10u
xm2_n_c1 m2_n1b VBN d_n VSS sg13_lv_nmos w=2.5u l=10u
xm2_n_a2 OUTN VBN m2_n2a VSS sg13_lv_nmos w=2.5u l=10u
xm2_n_b2 m2_n2a VBN m2_n2b VSS sg13_lv_nmos w=2.5u l=10u
xm2_n_c2 m2_n2b VBN d_n VSS sg13_lv_nmos w=2.5u l=10u

* damping capacitance on the three mirror inputs
xc_col RBL VDDA cap_cmim w=10u l=10u $ with the Mf gate and the bitline, half of c_d of the column
xc_ref RBLR VDDA cap_cmim w=18u l=18u $ half of c_d of the reference mirror
xc_n nin VSS cap_cmim w=20u l=20u $ half of c_d of the NMOS mirror

* dummies at the ends of every row
xdp_col0 VDDA VDDA VDDA VDDA sg13_lv_pmos w=0.34u l=3.4u $ one unit finger at each end of each column row
xdp_col1 VDDA VDDA VDDA VDDA sg13_lv_pmos w=0.34u l=3.4u
xdp_col2 VDDA VDDA VDDA VDDA sg13_lv_pmos w=0.34u l=3.4u
xdp_col3 VDDA VDDA VDDA VDDA sg13_lv_pmos w=0.34u l=3.4u
xdp_col4 VDDA VDDA VDDA VDDA sg13_lv_pmos w=0.34u l=3.4u
xdp_col5 VDDA VDDA VDDA VDDA sg13_lv_pmos w=0.34u l=3.4u
xdp_ref0 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4.25u l=3.4u $ one stack-wide finger at each end of the reference row
xdp_ref1 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4.25u l=3.4u
xdn0 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=10u $ one 10u gate at each end of each NMOS row
xdn1 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=10u
xdn2 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=10u
xdn3 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=10u

.ends mirror_core
