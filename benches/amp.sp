mg_amp bench: offset, gain, Gm over common mode, pair handover, supply current

.param cm=0.6

* Sparse 1.3, not the configuration's KLU: with KLU the servoed op stopped on 'timestep too small' in
* 6 of 18 runs. This bench holds no npn13G2, where KLU gains.
.option sparse

Vdd vdd 0 {vdd}
* bias: PTAT, 1 uA at 27 C, times V(kb) (1 in use, 0.1 for the start-up check); Vib measures it
Vkb kb 0 1
Vib vdd vb 0
Bib vb ibn I=v(kb)*1u*(temper+273.15)/300.15

* inputs: INN = CM, INP = CM + servo + Vdm (the test source)
Vcm cmn 0 {cm}
Vinn inn cmn 0
Esrv inx cmn sv 0 1
Vdm inp inx DC 0 AC 1

* OUT in use: the gate of one core mirror unit at the core's unit current (PTAT stand-in,
* 0.29 uA at 27 C), where the loop holds PB; Vrep measures it
Vrep vdd vrep 0
Bir pbr 0 I=0.29u*(temper+273.15)/300.15
XMPB pbr pbr vrep vrep sg13_lv_pmos w=4u l=8.7u m=2

* servo: sv follows the target less OUT through a 1e12 s low-pass. V(ktc) = 1 aims OUT at the
* mirror unit's gate, 0 at VDD - tgt (the ends of PB's range).
Vktc ktc 0 1
Vtgt tgt 0 0.40
Eerr se 0 vol='V(ktc)*V(pbr) + (1 - V(ktc))*(V(vdd) - V(tgt)) - V(out)'
Rsv se sv 1G
Csv sv 0 1000

xamp vdd 0 inp inn out ibn 0 mg_amp
Cl out vdd 3p

* output short for the Gm sweep: open (1e15 ohm) except there; Vsh measures the output current
Vsh out osh 0
Rsh osh fix 1e15
Efix fix 0 vol='V(vdd) - V(tgt)'

.control
* 1. operating point at CM 0.6 V, OUT at the mirror unit's gate: offset and supply current
op
let vos_uv = 1e6*(v(inp) - v(inn))
let iamp_ua = 1e6*(-i(vdd) - i(vib) - i(vrep))
print vos_uv iamp_ua

* 2. offset per volt of VDD (OUT held at the mirror unit's gate, which moves with VDD)
let vd0 = v(vdd)
let vlo = vd0 - 0.04
let vhi = vd0 + 0.04
set vd0 = $&vd0
set vlo = $&vlo
set vhi = $&vhi
alter vdd dc = $vlo
op
let vos_lo = v(inp) - v(inn)
set plo = $curplot
alter vdd dc = $vhi
op
let vos_hi = v(inp) - v(inn)
alter vdd dc = $vd0
let dvin_dvdd_uv_per_v = 1e6*(vos_hi - {$plo}.vos_lo)/0.08
print dvin_dvdd_uv_per_v

* 3. offset over the regulating common mode 0.38..0.78 V
dc vcm 0.38 0.78 0.02
let vos_cm = v(inp) - v(inn)
let vos_cm_span_uv = 1e6*(vecmax(vos_cm) - vecmin(vos_cm))
print vos_cm_span_uv

* 4. open-loop gain and second pole at OUT in use, then at the ends of PB's range
ac dec 20 1m 1g
let gain = vdb(out)
let gain_db = gain[0]
let ph = 180/pi*cph(v(out))
let g3 = gain_db - 3
meas ac f_dom_hz when gain = $&g3
meas ac f_p2_hz when ph = -135
let p2_mhz = f_p2_hz/1e6
print gain_db p2_mhz
alter vktc dc = 0
alter vtgt dc = 0.295
ac dec 20 1m 1g
let g = vdb(out)
let gain_top_db = g[0]
set ptop = $curplot
alter vtgt dc = 0.75
ac dec 20 1m 1g
let g = vdb(out)
let gain_bot_db = g[0]
alter vtgt dc = 0.40
alter vktc dc = 1
let gain_top_db = {$ptop}.gain_top_db
print gain_top_db gain_bot_db

* 5. Gm against common mode: OUT shorted to VDD - 0.40 V (servo aimed there too), +-0.5 mV differential
alter rsh = 1
alter vktc dc = 0
save all @n.xamp.xmtn.nsg13_lv_nmos[ids] @n.xamp.xmp1.nsg13_lv_pmos[ids] @n.xamp.xmp2.nsg13_lv_pmos[ids]
alter vdm dc = 0.5m
dc vcm 0 0.8 0.01
let ip = i(vsh)
let itn = @n.xamp.xmtn.nsg13_lv_nmos[ids]
let itp = abs(@n.xamp.xmp1.nsg13_lv_pmos[ids]) + abs(@n.xamp.xmp2.nsg13_lv_pmos[ids])
set pgm = $curplot
alter vdm dc = -0.5m
dc vcm 0 0.8 0.01
let gm = ({$pgm}.ip - i(vsh))/1m
let gm06 = gm[60]
let gm_us = 1e6*gm06
let dev = abs(gm/gm06 - 1)
let devc = dev[5,80]
let gm_spread_pct = 100*vecmax(devc)
let share = {$pgm}.itn/({$pgm}.itn + {$pgm}.itp)
print gm_us gm_spread_pct
meas dc handover_v when share = 0.95 rise = last
alter vdm dc = 0
alter rsh = 1e15
alter vktc dc = 1

* 6. start-up: INP = INN = 0 V, Ibias at 0.1 of nominal, servo off
alter esrv gain = 0
alter vcm dc = 0
alter vkb dc = 0.1
op
let out_start_v = v(out)
let out_start_below_vdd_v = v(vdd) - v(out)
print out_start_v out_start_below_vdd_v
.endc
.end
