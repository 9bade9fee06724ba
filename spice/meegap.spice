* meegap: top levels, meegap_open with the loop cut between PBA and PB, and meegap
.subckt meegap_open VDD VSS RSEL VREF PBA PB
xcore VDD VSS PB VA VB RSEL VREF S mg_core
* INP = VB, INN = VA
xamp VDD VSS VB VA PBA IBN S mg_amp
xbias VDD VSS VA IBN BUP mg_bias
xstart VDD VSS PB BUP S mg_start
* route from the amplifier to the core
xcpb PB VSS cparasitic c=60f
xcva VA VSS cparasitic c=80f
xcvb VB VSS cparasitic c=110f
.ends meegap_open

.subckt meegap VDD VSS RSEL VREF
xopen VDD VSS RSEL VREF PB PB meegap_open
.ends meegap
