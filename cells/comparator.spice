* comparator

.subckt comparator INP INN CLK OUT VDDA VSS

* tail and input pair
XMT tail CLK VDDA VDDA sg13_lv_pmos w=0.6u l=2u $ weak tail keeps the pair near weak inversion, so the latch offset is divided by a high gm/ID; decides a fraction of a mV within 31 ns at ss_0C_1v08 into the logic's input cell (comparator_offset bench)
XM1 dp INP tail VDDA sg13_lv_pmos w=24u l=2u $ 48 um2 each: with the latch, 0.54 mV of offset one sigma (0.11 count), for 4 uW while clocked
XM2 dn INN tail VDDA sg13_lv_pmos w=24u l=2u $ pair with XM1

* latch
XM3 op on dp VDDA sg13_lv_pmos w=3u l=1u $ 3 um2 latch devices, sized for matching beside the pair
XM4 on op dn VDDA sg13_lv_pmos w=3u l=1u $ pair with XM3
XM5 op on VSS VSS sg13_lv_nmos w=3u l=1u $ same 3 um2 as XM3, so the NMOS half adds no more offset than the PMOS half
XM6 on op VSS VSS sg13_lv_nmos w=3u l=1u $ pair with XM5

* reset while CLK is high
XR1 dp CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small reset switches, 50 ns to clear
XR2 dn CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XR1
XR3 op CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XR1
XR4 on CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XR1

* buffers, so the latch state never loads op and on
XBPN opb op VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, equal load on op and on
XBPP opb op VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS width for a mid-rail trip point
XBNN onb on VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XBPN, equal load on on
XBNP onb on VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as XBPP

* SR latch, holds through reset when opb and onb are both high
XNA1 q onb na VSS sg13_lv_nmos w=0.5u l=0.13u $ NAND of onb and nq
XNA2 na nq VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ series pair with XNA1, same width
XPA1 q onb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-ups of the NAND, near the NMOS stack's strength
XPA2 q nq VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as XPA1
XNB1 nq opb nb VSS sg13_lv_nmos w=0.5u l=0.13u $ NAND of opb and q
XNB2 nb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XNA2
XPB1 nq opb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as XPA1
XPB2 nq q VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as XPA1

* output buffer, with a dummy on q for equal latch loads
XON OUT nq VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives the logic input
XOP OUT nq VDDA VDDA sg13_lv_pmos w=1u l=0.13u $ twice XON for equal edges into the logic cell
XDN qd q VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ dummy load on q
XDP qd q VDDA VDDA sg13_lv_pmos w=1u l=0.13u $ as XOP

* estimated wire loads, 0.2 fF/um of Metal2
* Without them a whole-column run stopped on "timestep too small" inside a decision.
cw_tail tail VSS 5f $ 25 um along the pair's sources
cw_dp dp VSS 3f $ 15 um from the pair to the latch
cw_dn dn VSS 3f $ as cw_dp
cw_op op VSS 2f $ 10 um around the latch
cw_on on VSS 2f $ as cw_op

.ends comparator
