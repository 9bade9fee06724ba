* meegap startup: power-up from a VDD ramp, settling and end state
.include spice/meegap.spice
.param ramp_us=10 pause_v=0 pause_us=0

* VDD is flat at {vdd} for the .op and becomes the ramp before the tran. With the ramp's PWL
* in place, the power-on .op came out at VREF = 0 V.
VDD vdd 0 DC {vdd} PWL(0 {vdd} 10u {vdd})
ERS rsel 0 vdd 0 {rsel}
X1 vdd 0 rsel vref pb pb meegap_open
Cl vref 0 10p

* ramp settings, read back in .control
Vramp ramp 0 {ramp_us}
Vpausev pausev 0 {pause_v}
Vpauset pauset 0 {pause_us}

.control
set filetype=binary

* regulating point: a power-on transient with no Newton start
optran 0 0 0 500n 60u 0
op
let va = v(x1.va)
let vb = v(x1.vb)
let s = v(x1.s)
let vfinal = @vdd[dc]
let ramp_s = @vramp[dc]*1e-6
let pause_v = @vpausev[dc]
let pause_s = @vpauset[dc]*1e-6
let stop_s = ramp_s + pause_s + 90e-6
write startup_op.raw v(vref) v(pb) va vb s stop_s

* ramp from 0 V, with a flat step at pause_v if asked
let step_s = 50e-9*stop_s/100e-6
let t1 = ramp_s*pause_v/vfinal
let t2 = t1 + pause_s
let t3 = ramp_s + pause_s
set vf = $&vfinal
set tr = $&ramp_s
set pv = $&pause_v
set ta = $&t1
set tb = $&t2
set tc = $&t3
set ts = $&step_s
set te = $&stop_s
destroy all
if $pv > 0
  alter @vdd[pwl] = [ 0 0 $ta $pv $tb $pv $tc $vf ]
else
  alter @vdd[pwl] = [ 0 0 $tr $vf ]
end
save v(vref) v(vdd) v(pb) v(x1.va) v(x1.vb) v(x1.s) v(x1.xcore.vtop)
tran $ts $te
let va = v(x1.va)
let vb = v(x1.vb)
let s = v(x1.s)
let vtop = v(x1.xcore.vtop)
write startup.raw v(vref) v(vdd) v(pb) va vb s vtop
.endc
.end
