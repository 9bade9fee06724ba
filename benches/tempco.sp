* meegap tempco: VREF over -40..125 C
.include spice/meegap.spice
VDD vdd 0 {vdd}
VRS rsel 0 {rsel*vdd}
X1 vdd 0 rsel vref pb pb meegap_open
Cl vref 0 10p
.control
set filetype=binary
save v(vref) v(pb) v(vdd) v(x1.s) v(x1.xcore.vtop) v(x1.xcore.d1) v(x1.xcore.d2) v(x1.va)
optran 0 0 0 500n 60u 0
setplot new
set store = $curplot
let temp = vector(34)*5 - 40
let vref = vector(34)
let pb = vector(34)
let vdd = vector(34)
let vs = vector(34)
let imsb = vector(34)
let vtop = vector(34)
let d1 = vector(34)
let d2 = vector(34)
let va = vector(34)
let k = 0
* One power-on op a temperature. A dc temp sweep leaves the npn13G2 partly at its
* first temperature in this ngspice.
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$t
  op
  let {$store}.vref[{$store}.k] = v(vref)
  let {$store}.pb[{$store}.k] = v(pb)
  let {$store}.vdd[{$store}.k] = v(vdd)
  let {$store}.vs[{$store}.k] = v(x1.s)
  let {$store}.imsb[{$store}.k] = @n.x1.xstart.xmsb.nsg13_hv_nmos[ids]
  let {$store}.vtop[{$store}.k] = v(x1.xcore.vtop)
  let {$store}.d1[{$store}.k] = v(x1.xcore.d1)
  let {$store}.d2[{$store}.k] = v(x1.xcore.d2)
  let {$store}.va[{$store}.k] = v(x1.va)
  setplot $store
  let k = k + 1
end
setplot $store
setscale temp vref pb vdd vtop d1 d2 va
write tempco.raw temp vref pb vdd vtop d1 d2 va
* start-up node and MSB leakage at 125 C
let vs125mv = vs[33]*1000
echo "vs_125c_mv = $&vs125mv"
let imsb125na = imsb[33]*1e9
echo "imsb_125c_na = $&imsb125na"
.endc
.end
