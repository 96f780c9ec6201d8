* integrator

.subckt integrator OUTP OUTN CHG DIS RST VRST VDMP INT VREF VDDA VSS

* integrating capacitor
XC INT VSS cap_cmim w=72.9u l=72.9u $ 7.98 pF, the largest single device under the kit's 8 pF limit

* complements
XICN chgb CHG VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small inverter, loads the logic cell lightly
XICP chgb CHG VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS width for a mid-rail trip point
XIDN disb DIS VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XICN
XIDP disb DIS VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as XICP
XIRN rstb RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XICN
XIRP rstb RST VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as XICP

* column output onto INT or its dump node VDMP
XCN OUTP CHG INT VSS sg13_lv_nmos w=2u l=0.5u $ long devices for their low threshold, so the switch conducts mid-window at ss
XCP OUTP chgb INT VDDA sg13_lv_pmos w=4u l=0.5u $ carries the top of the window
XCD OUTP chgb VDMP VSS sg13_lv_nmos w=1u l=0.13u $ dump near VR, NMOS alone is enough there

* NMOS mirror output onto INT or VDMP
XDN OUTN DIS INT VSS sg13_lv_nmos w=1u l=0.5u $ half the column switch for a quarter of its current
XDP OUTN disb INT VDDA sg13_lv_pmos w=2u l=0.5u $ half XCP, as XDN is half XCN
XDD OUTN disb VDMP VSS sg13_lv_nmos w=1u l=0.13u $ same dump switch as the column side

* reset
XRN INT RST VRST VSS sg13_lv_nmos w=1u l=0.13u $ 8 pF settles in about 50 ns near VR
XRP INT rstb VRST VDDA sg13_lv_pmos w=2u l=0.13u $ clears INT from the top of the window at power-up

* comparator reference, sampled from VRST with INT
* VREF copies INT's capacitor and reset switch, so both hold the level of VRST at the instant RST
* opens, with equal injected charge, and the buffer's offset and noise leave the count. The comparator
* sees alike capacitance on both inputs, so its kickback stays common mode.
XCREF VREF VSS cap_cmim w=72.9u l=72.9u $ same device as XC
XRRN VREF RST VRST VSS sg13_lv_nmos w=1u l=0.13u $ same switch as XRN
XRRP VREF rstb VRST VDDA sg13_lv_pmos w=2u l=0.13u $ same switch as XRP

.ends integrator
