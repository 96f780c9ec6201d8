* vr_buffer: unity-gain follower of VR, two stages with Miller compensation

.subckt vr_buffer IN OUT PB VDDA VSS

* input pair and tail, biased from the PB of its parent
XMT tail PB VDDA VDDA sg13_lv_pmos w=1u l=2u $ one unit of PB, 0.16 uA tail
XM1 x1 OUT tail VDDA sg13_lv_pmos w=4u l=1u $ 20 nA/um, gm/ID 30, leaves the tail 0.3 V at ss_0C_1v08
XM2 x2 IN tail VDDA sg13_lv_pmos w=4u l=1u $ pair with XM1
XM3 x1 x1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ mirror load, 160 nA/um
XM4 x2 x1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ pair with XM3

* output stage
XM6 OUT x2 VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 $ 16 times XM4, sinks a dump of up to 17 units or pulls INT down
XM7 OUT PB VDDA VDDA sg13_lv_pmos w=8u l=2u ng=8 $ eight units of PB, 1.3 uA (0.8 uA at ss), sources the 0.4 uA OUTN dump or lifts INT

* Miller compensation
XCC x2 cz cap_cmim w=30u l=30u $ 1.35 pF sets the crossover near 250 kHz
XRZ cz OUT VSS rhigh w=0.5u l=10u $ 30 kOhm, about 1/gm of XM6, cancels the right-half-plane zero

* estimated wire loads, 0.2 fF/um of Metal2
cw_x1 x1 VSS 6f $ 30 um between the pair and the mirror load
cw_x2 x2 VSS 10f $ 50 um from the pair to the XM6 gate and XCC
cw_tail tail VSS 5f $ 25 um across the pair
cw_cz cz VSS 5f $ 25 um from XCC to XRZ

.ends vr_buffer
