* mg_start: three-transistor start-up of meegap
.subckt mg_start VDD VSS PB BUP s
* MSA: long and narrow, a weak pull-up of S (20-100 nA over the box); 0.3/30 um as three 0.3/10 um
XMSAa s VSS msa1 VDD sg13_lv_pmos w=0.3u l=10u
XMSAb msa1 VSS msa2 VDD sg13_lv_pmos w=0.3u l=10u
XMSAc msa2 VSS VDD VDD sg13_lv_pmos w=0.3u l=10u
* MSB: thick oxide, small and long, so its leakage into PB stays far under 0.5 nA hot with S at VSS
XMSB PB s VSS VSS sg13_hv_nmos w=1u l=2u
* MSC: kept at 4/0.5 um. Four times wider held S near VSS in the off state at fast, 125 C,
* so the reference never started.
XMSC s BUP VSS VSS sg13_lv_nmos w=4u l=0.5u
.ends mg_start
