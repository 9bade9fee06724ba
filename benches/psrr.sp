* meegap psrr: VREF against 1 V of AC on VDD
.include spice/meegap.spice
VDD vdd 0 DC {vdd} AC 1
ERS rsel 0 vdd 0 {rsel}
X1 vdd 0 rsel vref pb pb meegap_open
Cl vref 0 10p
* The op comes from a power-on transient, as Newton's guess can land on another state. Its
* small-signal terms belong to the last time step, so meegap.poweron replaces this optran line.
.control
set filetype=binary
* A failed op ends the run here, since every analysis after it would repeat the whole fallback.
set strict_errorhandling
optran 0 0 0 500n 60u 0
op
let vtop = v(x1.xcore.vtop)
let d1 = v(x1.xcore.d1)
let d2 = v(x1.xcore.d2)
let va = v(x1.va)
write psrr_op.raw v(vref) v(pb) v(vdd) vtop d1 d2 va
ac dec 20 10 100Meg
write psrr.raw v(vref) v(vdd)
.endc
.end
