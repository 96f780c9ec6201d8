* vr_ref corners
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/vr_buffer.spice
.include ../cells/vr_ref.spice
.param vdd=1.2
.option method=gear reltol=1e-4

* one supply per instance so each current is read alone
vidle vdda_idle 0 {vdd}
vsink vdda_sink 0 {vdd}
vsource vdda_source 0 {vdd}

* idle, VR loaded by the two buffers alone
xidle vr_idle vrst_idle vdmp_idle vdda_idle 0 vr_ref

* VDMP sinking the column dump of 17 units
xsink vr_sink vrst_sink vdmp_sink vdda_sink 0 vr_ref
isink 0 vdmp_sink dc 1.7u
rsink 0 vdmp_sink 100meg

* VDMP sourcing the OUTN dump of 4 units
xsource vr_source vrst_source vdmp_source vdda_source 0 vr_ref
isource vdmp_source 0 dc 0.4u
rsource 0 vdmp_source 100meg

.control
op
let vr = v(vr_idle)
let vr_ratio = v(vr_idle)/v(vdda_idle)
let vrst = v(vrst_idle)
let vrst_offset_mv = 1000*(v(vrst_idle)-v(vr_idle))
let vdmp_offset_mv = 1000*(v(vdmp_idle)-v(vr_idle))
let vdmp_sink_mv = 1000*(v(vdmp_sink)-v(vr_sink))
let vdmp_source_mv = 1000*(v(vdmp_source)-v(vr_source))
let idd_ua = -1e6*i(vidle)
let power_uw = idd_ua*v(vdda_idle)
print vr vr_ratio vrst vrst_offset_mv vdmp_offset_mv vdmp_sink_mv vdmp_source_mv idd_ua power_uw
.endc
.end
