* meegap loop: return ratio at the mirror gates
.include spice/meegap.spice
VDD vdd 0 {vdd}
ERS rsel 0 vdd 0 {rsel}
xdut vdd 0 rsel vref pba pb meegap_open
Cl vref 0 10p
.include benches/tian_probe.inc
.end
