* meegap startup: .op at the final supply (a power-on transient, optran) as the regulating reference
* point, then VDD ramps 0 -> {vdd} in 10 us and the run goes on to 100 us. VDD's PWL is flat at
* {vdd} for the .op (with the ramp's PWL in place, the power-on .op came out at VREF = 0 V:
* doc/failures.md) and is altered to the ramp before the tran. post gives settle_us (from the
* end of the ramp until VREF stays within 1%) and degenerate (design-review F7). RSEL follows
* VDD as a CMOS level of VDD.
.include spice/meegap.spice
VDD vdd 0 DC {vdd} PWL(0 {vdd} 10u {vdd})
ERS rsel 0 vdd 0 {rsel}
X1 vdd 0 rsel vref pb pb meegap_open
Cl vref 0 10p
* optran: the operating point comes from a 200 us power-on transient with no Newton start, so it
* is the state the part powers up into (Newton from a guess can land elsewhere: doc/failures.md).
.control
set filetype=binary
optran 0 0 0 200n 200u 0
op
let va = v(x1.va)
let vb = v(x1.vb)
let s = v(x1.xstart.s)
write startup_op.raw v(vref) v(pb) va vb s
destroy all
* the 10 us ramp from 0 V to the supply of the .op
let vfinal = @vdd[dc]
alter @vdd[pwl] = [ 0 0 10e-6 $&vfinal ]
save v(vref) v(vdd) v(pb) v(x1.va) v(x1.vb) v(x1.xstart.s)
tran 20n 100u
let va = v(x1.va)
let vb = v(x1.vb)
let s = v(x1.xstart.s)
write startup.raw v(vref) v(vdd) v(pb) va vb s
.endc
.end
