* trim_switch
* Each trim gate is passed VBP when its bit is set and held at VDDA when it is clear.
.subckt trim_switch TRIM3 TRIM2 TRIM1 TRIM0 VBP TG3 TG2 TG1 TG0 VDDA VSS
xinv3n trim3_b TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ local complement, logic only
xinv3p trim3_b TRIM3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ local complement, logic only
xpass3n VBP TRIM3 TG3 VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel to cut leakage from TG3 into VBP when off
xpass3p VBP trim3_b TG3 VDDA sg13_lv_pmos w=0.3u l=0.5u $ passes VBP where the NMOS is weak
xoff3 TG3 TRIM3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ holds the gate at VDDA when the step is off
xinv2n trim2_b TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ local complement, logic only
xinv2p trim2_b TRIM2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ local complement, logic only
xpass2n VBP TRIM2 TG2 VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel to cut leakage into VBP
xpass2p VBP trim2_b TG2 VDDA sg13_lv_pmos w=0.3u l=0.5u $ passes VBP where the NMOS is weak
xoff2 TG2 TRIM2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ holds the gate at VDDA when the step is off
xinv1n trim1_b TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ local complement, logic only
xinv1p trim1_b TRIM1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ local complement, logic only
xpass1n VBP TRIM1 TG1 VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel to cut leakage into VBP
xpass1p VBP trim1_b TG1 VDDA sg13_lv_pmos w=0.3u l=0.5u $ passes VBP where the NMOS is weak
xoff1 TG1 TRIM1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ holds the gate at VDDA when the step is off
xinv0n trim0_b TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ local complement, logic only
xinv0p trim0_b TRIM0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ local complement, logic only
xpass0n VBP TRIM0 TG0 VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel to cut leakage into VBP
xpass0p VBP trim0_b TG0 VDDA sg13_lv_pmos w=0.3u l=0.5u $ passes VBP where the NMOS is weak
xoff0 TG0 TRIM0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ holds the gate at VDDA when the step is off
.ends trim_switch
