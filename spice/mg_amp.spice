* mg_amp: error amplifier of meegap, complementary subthreshold pairs sharing one tail

* Fingers stay at or under 5 um wide, as the kit's lv models stop scaling with width beyond
* that, and ratioed devices share one unit and differ by m. The kit's nMOS have a
* low output resistance in weak inversion (DIBL), so nMOS mirrors from IBN are cascoded, the switch
* current's copy sits at the tail's VDS, and the gain-setting nMOS cascodes are regulated.

.subckt mg_amp VDD VSS INP INN OUT IBN S cc=5p

* --- bias from IBN -----------------------------------------------------------------------------------
* MB0: the diode, 8 units of W/L 0.3, L = 10 um for matching; its gate X (0.12-0.27 V above VSS) is the
* current switch's reference, low so that the pair handover ends below 0.32 V at every corner.
XMB0  X   X   VSS VSS sg13_lv_nmos w=3u l=10u m=8
* MB0C: cascode diode on it (W/L 1.5 a unit, weak inversion); its gate IBN biases the cascodes of MB1,
* MB2, which then sit at MB0's VDS whatever VDD is (nMOS DIBL would otherwise move their currents by
* tens of percent per volt).
XMB0C IBN IBN X   VSS sg13_lv_nmos w=3u l=2u m=8
* MB1, MB1C: one unit (Ibias/8), the reference of the pMOS tail mirror.
XMB1  M1  X   VSS VSS sg13_lv_nmos w=3u l=10u m=1
XMB1C VBP IBN M1  VSS sg13_lv_nmos w=3u l=2u m=1
* MPD: pMOS diode of the tail mirror, long and moderately inverted; pMOS copies hold at any VSD.
XMPD  VBP VBP VDD VDD sg13_lv_pmos w=1u l=10u m=1
* MTP: tail of the pMOS pair and switch, 8 units: Ibias (1.01 uA at 27 C).
XMTP  SP  VBP VDD VDD sg13_lv_pmos w=1u l=10u m=8

* --- pMOS pair (start-up, CM below 0.12-0.29 V) and current switch; their n-well is tied to SP ---------
* MP1, MP2: W/L about 20 keeps the pair in weak inversion; 2.5 um fingers. MP1 (INP) has 9 fingers to
* MP2's 8: a deliberate -4 mV offset of the pMOS pair only (n VT ln 9/8), so that with both inputs near
* 0 V and little bias OUT is pulled low (reference on). In regulation (CM 0.38 V and up) the pMOS
* pair carries at most 0.03% of the tail, which moves the offset there by about 1 uV or less.
XMP1  FB1 INP SP  SP  sg13_lv_pmos w=22.5u l=1u ng=9
XMP2  FB2 INN SP  SP  sg13_lv_pmos w=20u l=1u ng=8
* MPC: a third pMOS device of the pair (3 fingers, gate on INN) whose current feeds the sinks' diode
* MND: with the pMOS pair on, the sinks then take more than half the pMOS tail; in regulation it
* carries nothing. It takes 15% of the pMOS tail.
XMPC  VGB INN SP  SP  sg13_lv_pmos w=7.5u l=1u ng=3
* MSW: the current switch, gate at X; 14 times the pair's W/L moves the handover below its gate
* voltage: 95% of the tail in the nMOS pair above CM 0.22 V tt, 0.29 V slow, 0.13 V fast.
XMSW  SWD X   SP  SP  sg13_lv_pmos w=560u l=1u ng=112
* MSD: diode for the switch current; W/L 3.2 holds V(SWD) near V(X), below V(SP), so MSW conducts the
* whole tail at high CM (saturated at tt and slow, 75 mV VSD at fast, 125 C).
XMSD  SWD SWD VSS VSS sg13_lv_nmos w=2u l=10u m=16
* MTN: the nMOS pair's tail, 14/16 of the switch current: its VDS (SN) sits above MSD's, which adds
* 10-25% (DIBL); the ratio centres In on the tail at CM 0.6 V. Weak inversion: saturated from 0.1 V.
XMTN  SN  SWD VSS VSS sg13_lv_nmos w=2u l=10u m=14

* --- nMOS pair (regulation, CM 0.38-0.78 V) -----------------------------------------------------------
* MN1, MN2: 480 um2 each (0.25 mV sigma of the pair's offset, AVT 3.9 mV.um); W/L 120 at L = 2 um (a
* lower VGS than at L = 1 um in this kit), so the pair carries 95% of the tail from CM 0.29 V at the
* slow, cold corner.
XMN1  FT1 INP SN  VSS sg13_lv_nmos w=240u l=2u ng=48
XMN2  FT2 INN SN  VSS sg13_lv_nmos w=240u l=2u ng=48

* --- copy of the nMOS pair's current: sets the top sources and the branch current ---------------------
* MFC: 2/16 of the switch current. MFR1, MFR2: a quarter-size copy of the pair (one half on each input,
* so the inputs see equal loads) as MFC's cascode, which puts MFC's VDS at the tail's (SN): MFC then
* follows In over CM and VDD, so every load current below scales with the pair's Gm and the loads'
* mismatch refers to the input the same at any CM.
XMFC  MF0 SWD VSS VSS sg13_lv_nmos w=2u l=10u m=2
XMFR1 VBF INP MF0 VSS sg13_lv_nmos w=30u l=2u ng=6
XMFR2 VBF INN MF0 VSS sg13_lv_nmos w=30u l=2u ng=6
* MFD: pMOS diode, 5 units of 2u/10u (one unit = 1/40 of the switch current, In/35).
XMFD  VBF VBF VDD VDD sg13_lv_pmos w=2u l=10u m=5
* MSF: pulls VBF down while the start-up node S is high, so that the folded branches already run
* when the tail current arrives. Left to MFC's 0.1 uA, VBF took 5-10 us to fall from VDD into its
* 5 pF of gates, and the amplifier sat idle with VB - VA at +100 mV or more. Three 0.15/10 um in
* series: MFD then clamps VBF a little below its operating point. With two, the power-on
* transient of single points stopped on 'timestep too small' at fast, 1.32 V.
XMSFa VBF S msf1 VSS sg13_lv_nmos w=0.15u l=10u
XMSFb msf1 S msf2 VSS sg13_lv_nmos w=0.15u l=10u
XMSFc msf2 S VSS VSS sg13_lv_nmos w=0.15u l=10u
* MF1, MF2: 16 units: 0.46 In each, nearly all of each pair device's 0.5 In, so the mirror carries
* little more than the branch current. Gates at a bias node: 320 um2 each (0.1 mV at the input)
* cost no pole.
XMF1  FT1 VBF VDD VDD sg13_lv_pmos w=2u l=10u m=16
XMF2  FT2 VBF VDD VDD sg13_lv_pmos w=2u l=10u m=16

* --- bottom: sinks of the folded branches (the pMOS pair's fold nodes) --------------------------------
* MPX: 3 units (0.086 In) into MND: sets the branch current in regulation (0.35 uA at 27 C).
XMPX  VGB VBF VDD VDD sg13_lv_pmos w=2u l=10u m=2
* MND: the sinks' diode, unit 4u/20u (moderate inversion), two 4/10 um in series.
XMNDa VGB VGB mnd VSS sg13_lv_nmos w=4u l=10u
XMNDb mnd VGB VSS VSS sg13_lv_nmos w=4u l=10u
* MBS1, MBS2: 4 units each: 0.34 In in regulation; 0.6 of the pMOS tail at low CM, through MPC (above
* the half that each branch must take). 320 um2 each, low gm: 0.15 mV sigma at the input.
XMBS1a FB1 VGB mbs1 VSS sg13_lv_nmos w=4u l=10u m=4
XMBS1b mbs1 VGB VSS VSS sg13_lv_nmos w=4u l=10u m=4
XMBS2a FB2 VGB mbs2 VSS sg13_lv_nmos w=4u l=10u m=4
XMBS2b mbs2 VGB VSS VSS sg13_lv_nmos w=4u l=10u m=4
* MNC1, MNC2: nMOS cascodes in weak inversion (low VDsat for the output's low end).
XMNC1 D1  GN1 FB1 VSS sg13_lv_nmos w=10u l=2u ng=2
XMNC2 OUT GN2 FB2 VSS sg13_lv_nmos w=10u l=2u ng=2
* MA1, MA2: regulating amplifiers of the cascodes (gain about 35): they hold FB at their VGS
* (0.15-0.29 V), the sinks' VDS, and lift the bottom's output resistance to several GOhm.
XMA1  GN1 FB1 VSS VSS sg13_lv_nmos w=1u l=10u
XMA2  GN2 FB2 VSS VSS sg13_lv_nmos w=1u l=10u
* MAL1, MAL2: their loads, half a tail unit each (L = 20 um, two 1/10 um in series).
XMAL1a GN1 VBP mal1 VDD sg13_lv_pmos w=1u l=10u
XMAL1b mal1 VBP VDD VDD sg13_lv_pmos w=1u l=10u
XMAL2a GN2 VBP mal2 VDD sg13_lv_pmos w=1u l=10u
XMAL2b mal2 VBP VDD VDD sg13_lv_pmos w=1u l=10u

* --- top: the VDD-referenced mirror -------------------------------------------------------------------
* MB2, MB2C, MPCB: cascode bias, one nMOS unit into a pMOS diode; VDD - VCP puts the mirror's VSD at
* 0.1-0.18 V, just above its VDsat, leaving the cascodes room up to OUT = VDD - 0.37 V hot.
XMB2  M2  X   VSS VSS sg13_lv_nmos w=3u l=10u m=1
XMB2C VCP IBN M2  VSS sg13_lv_nmos w=3u l=2u m=1
XMPCB VCP VCP VDD VDD sg13_lv_pmos w=2.5u l=4u m=1
* MT1, MT2: the mirror, W/L 0.25, 9 um2: strong inversion and low gm (3.2 uS against the pair's
* 16 uS), so its 0.73 mV sigma of VT costs 0.2 mV at the input; VSG 0.51-0.57 V puts D1, the
* balanced output, near the core's mirror gates; the small gate area keeps the pole at D1 high.
XMT1  FT1 D1  VDD VDD sg13_lv_pmos w=16u l=8u ng=4
XMT2  FT2 D1  VDD VDD sg13_lv_pmos w=16u l=8u ng=4
* MC1, MC2: pMOS cascodes, W/L 20 in weak inversion (VSD down to 0.14 V hot).
XMC1  D1  VCP FT1 VDD sg13_lv_pmos w=40u l=2u ng=8
XMC2  OUT VCP FT2 VDD sg13_lv_pmos w=40u l=2u ng=8

* --- compensation: cc from OUT to VDD, one square MIM plate (1.5 fF/um2) ------------------------------
XCC   OUT VDD cap_cmim w={sqrt(cc/1.5e-15)*1e-6} l={sqrt(cc/1.5e-15)*1e-6}

.ends mg_amp
