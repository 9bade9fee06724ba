* meegap line: VREF over 1.08..1.32 V
.include spice/meegap.spice
VDD vdd 0 {vdd}
X1 vdd 0 rsel vref pb pb meegap_open
Cl vref 0 10p
* RSEL follows VDD through the sweep (a CMOS level of VDD)
ERS rsel 0 vdd 0 {rsel}
.control
set filetype=binary
save v(vref) v(pb) v(vdd) v(x1.xcore.vtop) v(x1.xcore.d1) v(x1.xcore.d2) v(x1.va)
optran 0 0 0 500n 60u 0
setplot new
set store = $curplot
let supply = vector(13)*0.02 + 1.08
let vref = vector(13)
let pb = vector(13)
let vdd = vector(13)
let vtop = vector(13)
let d1 = vector(13)
let d2 = vector(13)
let va = vector(13)
let k = 0
* One power-on op a supply. Newton from the previous point fails at some supplies.
foreach v 1.08 1.10 1.12 1.14 1.16 1.18 1.20 1.22 1.24 1.26 1.28 1.30 1.32
  alter VDD dc=$v
  op
  let {$store}.vref[{$store}.k] = v(vref)
  let {$store}.pb[{$store}.k] = v(pb)
  let {$store}.vdd[{$store}.k] = v(vdd)
  let {$store}.vtop[{$store}.k] = v(x1.xcore.vtop)
  let {$store}.d1[{$store}.k] = v(x1.xcore.d1)
  let {$store}.d2[{$store}.k] = v(x1.xcore.d2)
  let {$store}.va[{$store}.k] = v(x1.va)
  setplot $store
  let k = k + 1
end
setplot $store
setscale supply vref pb vdd vtop d1 d2 va
write line.raw supply vref pb vdd vtop d1 d2 va
.endc
.end
