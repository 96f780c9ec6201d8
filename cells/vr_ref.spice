* vr_ref

.subckt vr_ref VR VRST VDMP VDDA VSS

* divider, 17 units over 8
XRT1 VDDA rt1 VSS rhigh w=0.5u l=16u $ 47 kOhm unit, 25 units draw 1 uA at 1.2 V; VR follows a 1 us supply ramp within 0.25 mV
XRT2 rt1 rt2 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT3 rt2 rt3 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT4 rt3 rt4 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT5 rt4 rt5 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT6 rt5 rt6 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT7 rt6 rt7 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT8 rt7 rt8 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT9 rt8 rt9 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT10 rt9 rt10 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT11 rt10 rt11 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT12 rt11 rt12 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT13 rt12 rt13 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT14 rt13 rt14 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT15 rt14 rt15 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT16 rt15 rt16 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRT17 rt16 VR VSS rhigh w=0.5u l=16u $ unit as XRT1
XRB1 VR rb1 VSS rhigh w=0.5u l=16u $ 8 of 25 like units give 0.32 VDDA at every res corner
XRB2 rb1 rb2 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRB3 rb2 rb3 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRB4 rb3 rb4 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRB5 rb4 rb5 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRB6 rb5 rb6 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRB7 rb6 rb7 VSS rhigh w=0.5u l=16u $ unit as XRT1
XRB8 rb7 VSS VSS rhigh w=0.5u l=16u $ unit as XRT1

* bias current from VDDA
XRS PB VSS VSS rhigh w=0.5u l=760u $ 2.25 MOhm, 0.33 uA at tt, 0.20 uA at ss_0C_1v08
XMB PB PB VDDA VDDA sg13_lv_pmos w=2u l=2u ng=2 $ two units of the bias mirror, shared by both buffers

* two like buffers of VR (vr_buffer): VRST resets INT and the comparator's reference VREF together
* and carries no other load; VDMP holds both dump nodes near VR and takes their 1 to 17 units, so
* their steps never reach INT
XBRST VR VRST PB VDDA VSS vr_buffer $ 16 pF of INT and VREF with RST closed
XBDMP VR VDMP PB VDDA VSS vr_buffer $ the dumps of OUTP and OUTN

.ends vr_ref
