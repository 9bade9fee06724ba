* meegap headroom: VSD - VDsat of the mirror and the cascodes at one point (schematic only)
.include spice/meegap.spice
VDD vdd 0 {vdd}
VRS rsel 0 {rsel*vdd}
X1 vdd 0 rsel vref pb pb meegap_open
Cl vref 0 10p
.control
* device probes name schematic devices, so this bench runs on the schematic alone
optran 0 0 0 500n 60u 0
op
let vdd_pb_v = v(vdd) - v(pb)
let vsd_m3_v = v(vdd) - v(x1.xcore.vtop)
let d1_vtop_mv = 1000*(v(x1.xcore.d1) - v(x1.xcore.vtop))
let vtop_va_v = v(x1.xcore.vtop) - v(x1.va)
let m1_margin_v = abs(@n.x1.xcore.xm1.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xm1.nsg13_lv_pmos[vdss])
let m2_margin_v = abs(@n.x1.xcore.xm2.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xm2.nsg13_lv_pmos[vdss])
let m3_margin_v = abs(@n.x1.xcore.xm3.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xm3.nsg13_lv_pmos[vdss])
let m3_vdsat_v = abs(@n.x1.xcore.xm3.nsg13_lv_pmos[vdss])
let mc1_margin_v = abs(@n.x1.xcore.xmc1.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xmc1.nsg13_lv_pmos[vdss])
let mc2_margin_v = abs(@n.x1.xcore.xmc2.nsg13_lv_pmos[vds]) - abs(@n.x1.xcore.xmc2.nsg13_lv_pmos[vdss])
let mr_density = 8*@n.x1.xcore.xmr.nsg13_lv_pmos[ids]/@n.x1.xcore.xm1.nsg13_lv_pmos[ids]
let headroom_min_v = m1_margin_v
if m2_margin_v < headroom_min_v
  let headroom_min_v = m2_margin_v
end
if m3_margin_v < headroom_min_v
  let headroom_min_v = m3_margin_v
end
echo "vdd_pb_v = $&vdd_pb_v"
echo "vsd_m3_v = $&vsd_m3_v"
echo "d1_vtop_mv = $&d1_vtop_mv"
echo "vtop_va_v = $&vtop_va_v"
echo "m1_margin_v = $&m1_margin_v"
echo "m2_margin_v = $&m2_margin_v"
echo "m3_margin_v = $&m3_margin_v"
echo "m3_vdsat_v = $&m3_vdsat_v"
echo "headroom_min_v = $&headroom_min_v"
echo "mc1_margin_v = $&mc1_margin_v"
echo "mc2_margin_v = $&mc2_margin_v"
echo "mr_density = $&mr_density"
.endc
.end
