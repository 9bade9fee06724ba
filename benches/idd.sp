* meegap idd: supply current after power-up
.include spice/meegap.spice
VDD vdd 0 DC {vdd} PWL(0 0 10u {vdd})
VRS rsel 0 DC {rsel*vdd} PWL(0 0 10u {rsel*vdd})
X1 vdd 0 rsel vref pb pb meegap_open
Cl vref 0 10p
.control
set filetype=binary
save v(vref) v(pb) v(vdd) i(vdd)
tran 50n 90u
write idd.raw v(vref) v(pb) v(vdd) i(vdd)
.endc
.end
