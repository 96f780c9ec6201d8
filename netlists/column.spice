* column netlist, typed out by make_netlists.py

.subckt column IREF EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 WBL WBLB TRIM3 TRIM2 TRIM1 TRIM0 CHG DIS RST CMPCLK CMP VDDA VDD VSS

* bias and wordline level
xbias IREF RWLREF RWLH VDDA VSS rwl_bias
xmirror_bias RWLREF VBP VBN VDDA VSS mirror_bias
xvr VR VRST VDMP VDDA VSS vr_ref

* rows
xdriver0 EN0 RWLH RWL0 VDD VSS rwl_driver
xdriver1 EN1 RWLH RWL1 VDD VSS rwl_driver
xdriver2 EN2 RWLH RWL2 VDD VSS rwl_driver
xdriver3 EN3 RWLH RWL3 VDD VSS rwl_driver
xdriver4 EN4 RWLH RWL4 VDD VSS rwl_driver
xdriver5 EN5 RWLH RWL5 VDD VSS rwl_driver
xdriver6 EN6 RWLH RWL6 VDD VSS rwl_driver
xdriver7 EN7 RWLH RWL7 VDD VSS rwl_driver
xdriver8 EN8 RWLH RWL8 VDD VSS rwl_driver
xdriver9 EN9 RWLH RWL9 VDD VSS rwl_driver
xdriver10 EN10 RWLH RWL10 VDD VSS rwl_driver
xdriver11 EN11 RWLH RWL11 VDD VSS rwl_driver
xdriver12 EN12 RWLH RWL12 VDD VSS rwl_driver
xdriver13 EN13 RWLH RWL13 VDD VSS rwl_driver
xdriver14 EN14 RWLH RWL14 VDD VSS rwl_driver
xdriver15 EN15 RWLH RWL15 VDD VSS rwl_driver
xcell0 WWL0 WBL WBLB RWL0 RBL VDD VSS cim_cell
xcell1 WWL1 WBL WBLB RWL1 RBL VDD VSS cim_cell
xcell2 WWL2 WBL WBLB RWL2 RBL VDD VSS cim_cell
xcell3 WWL3 WBL WBLB RWL3 RBL VDD VSS cim_cell
xcell4 WWL4 WBL WBLB RWL4 RBL VDD VSS cim_cell
xcell5 WWL5 WBL WBLB RWL5 RBL VDD VSS cim_cell
xcell6 WWL6 WBL WBLB RWL6 RBL VDD VSS cim_cell
xcell7 WWL7 WBL WBLB RWL7 RBL VDD VSS cim_cell
xcell8 WWL8 WBL WBLB RWL8 RBL VDD VSS cim_cell
xcell9 WWL9 WBL WBLB RWL9 RBL VDD VSS cim_cell
xcell10 WWL10 WBL WBLB RWL10 RBL VDD VSS cim_cell
xcell11 WWL11 WBL WBLB RWL11 RBL VDD VSS cim_cell
xcell12 WWL12 WBL WBLB RWL12 RBL VDD VSS cim_cell
xcell13 WWL13 WBL WBLB RWL13 RBL VDD VSS cim_cell
xcell14 WWL14 WBL WBLB RWL14 RBL VDD VSS cim_cell
xcell15 WWL15 WBL WBLB RWL15 RBL VDD VSS cim_cell

* reference, read-out and conversion
xref RWLH RBLR RBL VDDA VSS ref_bank
xtrim TRIM3 TRIM2 TRIM1 TRIM0 VBP TG3 TG2 TG1 TG0 VDDA VSS trim_switch
xcore RBL RBLR OUTP OUTN VBP VBN TG3 TG2 TG1 TG0 VDDA VSS mirror_core
xint OUTP OUTN CHG DIS RST VRST VDMP INT VREF VDDA VSS integrator
xcmp INT VREF CMPCLK CMP VDDA VSS comparator

* estimated wire loads
cw_rbl RBL VSS 20f
cw_rblr RBLR VSS 8f
cw_wbl WBL VSS 10f
cw_wblb WBLB VSS 10f
cw_rwlh RWLH VSS 12f
cw_rwlref RWLREF VSS 6f
cw_outp OUTP VSS 8f
cw_outn OUTN VSS 8f
cw_int INT VSS 10f
cw_vref VREF VSS 10f
cw_vr VR VSS 10f
cw_vrst VRST VSS 10f
cw_vdmp VDMP VSS 10f
cw_vbp VBP VSS 6f
cw_vbn VBN VSS 6f
cw_cmpclk CMPCLK VSS 6f
cw_rwl0 RWL0 VSS 4f
cw_rwl1 RWL1 VSS 4f
cw_rwl2 RWL2 VSS 4f
cw_rwl3 RWL3 VSS 4f
cw_rwl4 RWL4 VSS 4f
cw_rwl5 RWL5 VSS 4f
cw_rwl6 RWL6 VSS 4f
cw_rwl7 RWL7 VSS 4f
cw_rwl8 RWL8 VSS 4f
cw_rwl9 RWL9 VSS 4f
cw_rwl10 RWL10 VSS 4f
cw_rwl11 RWL11 VSS 4f
cw_rwl12 RWL12 VSS 4f
cw_rwl13 RWL13 VSS 4f
cw_rwl14 RWL14 VSS 4f
cw_rwl15 RWL15 VSS 4f
cw_wwl0 WWL0 VSS 4f
cw_wwl1 WWL1 VSS 4f
cw_wwl2 WWL2 VSS 4f
cw_wwl3 WWL3 VSS 4f
cw_wwl4 WWL4 VSS 4f
cw_wwl5 WWL5 VSS 4f
cw_wwl6 WWL6 VSS 4f
cw_wwl7 WWL7 VSS 4f
cw_wwl8 WWL8 VSS 4f
cw_wwl9 WWL9 VSS 4f
cw_wwl10 WWL10 VSS 4f
cw_wwl11 WWL11 VSS 4f
cw_wwl12 WWL12 VSS 4f
cw_wwl13 WWL13 VSS 4f
cw_wwl14 WWL14 VSS 4f
cw_wwl15 WWL15 VSS 4f

.ends column
