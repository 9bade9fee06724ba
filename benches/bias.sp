* mg_bias: Ibias, BUP and the start-up node over temperature
.include spice/meegap.spice

VDD vdd 0 {vdd}
Vsup vdd vddb 0

* VA from a stand-in for Q1: its 25 npn13G2 units fed with VT ln 8 / R1, R1 of the core's own rhigh
* units, so the corner's sheet and TC reach the current as in the core
Bdv dv 0 V=8.617333e-5*(temper+273.15)*ln(8)
Vq1 dv r1 0
XR1_0 r1 r1_0 0 rhigh w=2u l=22u
XR1_1 r1_0 r1_1 0 rhigh w=2u l=22u
XR1_2 r1_1 r1_2 0 rhigh w=2u l=22u
XR1_g0a r1_2 r1_g0 0 rhigh w=2u l=22u
XR1_g0b r1_g0 0 0 rhigh w=2u l=22u
XR1_g1a r1_2 r1_g1 0 rhigh w=2u l=22u
XR1_g1b r1_g1 0 0 rhigh w=2u l=22u
XR1_g2a r1_2 r1_g2 0 rhigh w=2u l=22u
XR1_g2b r1_g2 0 0 rhigh w=2u l=22u
XR1_g3a r1_2 r1_g3 0 rhigh w=2u l=22u
XR1_g3b r1_g3 0 0 rhigh w=2u l=22u
XR1_g4a r1_2 r1_g4 0 rhigh w=2u l=22u
XR1_g4b r1_g4 0 0 rhigh w=2u l=22u
XR1_g5a r1_2 r1_g5 0 rhigh w=2u l=22u
XR1_g5b r1_g5 0 0 rhigh w=2u l=22u
XR1_g6a r1_2 r1_g6 0 rhigh w=2u l=22u
XR1_g6b r1_g6 0 0 rhigh w=2u l=22u
XR1_g7a r1_2 r1_g7 0 rhigh w=2u l=22u
XR1_g7b r1_g7 0 0 rhigh w=2u l=22u
XR1_g8a r1_2 r1_g8 0 rhigh w=2u l=22u
XR1_g8b r1_g8 0 0 rhigh w=2u l=22u
Fq1 vdd va Vq1 1
XQ1_0 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_1 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_2 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_3 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_4 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_5 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_6 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_7 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_8 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_9 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_10 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_11 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_12 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_13 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_14 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_15 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_16 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_17 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_18 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_19 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_20 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_21 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_22 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_23 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_24 va va 0 0 npn13G2 Nx=1 selft=0
xva va 0 cparasitic c=150f

* the block, with its loads: the amplifier on IBN, the start-up on BUP
Vibn ibnb ibn 0
xbias vddb 0 va ibnb bup mg_bias
xamp vdd 0 va va out ibn s mg_amp
Vout out 0 {vdd - 0.55}
xstart vdd 0 pb bup s mg_start
Vpb pb 0 {vdd - 0.55}

.control
set filetype=binary
optran 0 0 0 200n 200u 0
setplot new
set store = $curplot
let temp = vector(8)
let ibias = vector(8)
let isup = vector(8)
let bup = vector(8)
let vs = vector(8)
let va = vector(8)
let k = 0
foreach t -40 -20 0 27 50 75 100 125
  option temp=$t
  op
  let {$store}.temp[{$store}.k] = $t
  let {$store}.ibias[{$store}.k] = i(vibn)
  let {$store}.isup[{$store}.k] = i(vsup)
  let {$store}.bup[{$store}.k] = v(bup)
  let {$store}.vs[{$store}.k] = v(s)
  let {$store}.va[{$store}.k] = v(va)
  setplot $store
  let k = k + 1
end
setplot $store

* figures
let ibias_min_ua = vecmin(ibias)*1e6
let ibias_max_ua = vecmax(ibias)*1e6
let ibias_27c_ua = ibias[3]*1e6
let ptat_ratio = (ibias[7]/ibias[0])/(398.15/233.15)
let isupply_27c_ua = isup[3]*1e6
let bup_min_v = vecmin(bup)
let vs_max_mv = vecmax(vs)*1e3
let va_cold_v = va[0]
let va_hot_v = va[7]
echo "ibias_min_ua = $&ibias_min_ua"
echo "ibias_max_ua = $&ibias_max_ua"
echo "ibias_27c_ua = $&ibias_27c_ua"
echo "ptat_ratio = $&ptat_ratio"
echo "isupply_27c_ua = $&isupply_27c_ua"
echo "bup_min_v = $&bup_min_v"
echo "vs_max_mv = $&vs_max_mv"
echo "va_cold_v = $&va_cold_v"
echo "va_hot_v = $&va_hot_v"
.endc
.end
