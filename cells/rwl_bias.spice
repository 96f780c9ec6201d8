* rwl_bias
.subckt rwl_bias IREF RWLREF RWLH VDDA VSS

* replica read port
XRQ IREF VDDA RD VSS sg13_lv_nmos w=0.15u l=0.13u $ Q switch of the cell, tied on
XRU RD RWLREF RN VSS sg13_lv_nmos w=0.3u l=10u $ unit current stack as in the cell
XRL RN RWLREF VSS VSS sg13_lv_nmos w=0.3u l=10u $ unit current stack as in the cell

* replica gate follower
* A follower closes the replica loop in place of a diode connection. The replica drain then
* sits near the bitline level, and RWLREF stays low impedance against kickback.
XCI IREF VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF, dominant pole of the replica loop for any pin capacitance
XFO VDDA IREF RWLREF VSS sg13_lv_nmos w=0.5u l=1u $ V_GS near 0.3 V puts IREF near the bitline level
XFU RWLREF RWLREF FN VSS sg13_lv_nmos w=1.2u l=10u ng=4 $ follower load, four units of the stack
XFL FN RWLREF VSS VSS sg13_lv_nmos w=1.2u l=10u ng=4 $ follower load, four units of the stack
XCR RWLREF VSS cap_cmim w=25.8u l=25.8u $ 1 pF holds RWLREF against kickback from the input pair

* filtered bias copies
XRF RWLREF RWLF VSS rhigh w=0.5u l=90u $ 270 kOhm, with XCF keeps buffer kickback off the copies
XCF RWLF VSS cap_cmim w=18u l=18u $ 0.5 pF, 1.2 MHz corner well below the buffer crossover
XBU PB RWLF BN VSS sg13_lv_nmos w=0.6u l=10u ng=2 $ two units of the stack, 200 nA
XBL BN RWLF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=2 $ two units of the stack, 200 nA
XPD PB PB VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 $ two 1 um units
XPT TAIL PB VDDA VDDA sg13_lv_pmos w=8u l=1u ng=8 $ eight units, 0.8 uA tail
XPO RWLH PB VDDA VDDA sg13_lv_pmos w=20u l=1u ng=20 $ twenty units, 2.0 uA sets the gm of XN2 and the pull-up slew

* input pair
XMA X RWLREF TAIL TAIL sg13_lv_pmos w=16u l=2u ng=8 $ 32 um2 for 0.55 mV of pair offset, gm/ID 27 at 0.4 uA
XMB NB RWLH TAIL TAIL sg13_lv_pmos w=16u l=2u ng=8 $ matched to XMA

* mirror load
* Long and narrow, so the mirror runs at gm/ID 11 and its threshold spread reaches the input at 0.4
* of its size. The 1.5 um width keeps the kit's 4 nm width spread at 0.3%.
XNB NB NB VSS VSS sg13_lv_nmos w=1.5u l=15u $ 22.5 um2, diode of the mirror
XNA X NB VSS VSS sg13_lv_nmos w=1.5u l=15u $ matched to XNB

* output stage
* X rests about 0.1 V below NB, because XN2 runs in weak inversion for its gm. With a first-stage
* gain near 100 that leaves about -0.8 mV of systematic offset at tt (-1.7 mV at ff, 70 C, 1.08 V).
XN2 RWLH X VSS VSS sg13_lv_nmos w=4u l=1u $ gm 45 uS at 2.0 uA, output pole above the crossover with 16 wordlines on

* Miller compensation
XCC X CZ cap_cmim w=21u l=21u $ 0.66 pF sets the crossover near 2.5 MHz
XRZ CZ RWLH VSS rhigh w=0.5u l=35u $ 105 kOhm, the zero of XCC cancels the output pole with 16 wordlines on

* estimated wire loads, 0.2 fF/um of Metal2
cw_x X VSS 10f $ 50 um from the pair to XN2 and XCC
cw_nb NB VSS 8f $ 40 um across the mirror and the pair
cw_tail TAIL VSS 6f $ 30 um across the pair
cw_cz CZ VSS 5f $ 25 um from XCC to XRZ
.ends rwl_bias
