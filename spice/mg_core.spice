* mg_core: the Banba core of meegap, with its mirror, output string and RSEL switch.
* Ports: VDD VSS PB (mirror gates, driven by mg_amp) VA VB (the amplifier's inputs, INN = VA,
* INP = VB) RSEL (0: VREF = 0.600 V, 1: 0.800 V) VREF.
*
* I = VBE1/R2 + dVBE/R1 in each branch; M3 copies I into the string RS, so
* VTOP = (RS/R2) * (VBE1 + (R2/R1) * VT ln 8) = 0.8 V in both ranges, and the 0.6 V tap is
* 15 of the string's 20 units. Every resistor is the same rhigh unit (w 2 um, l 22 um,
* about 15.8 kOhm at 27 C), each unit its own instance, so VREF rests on unit ratios:
*   R1  = 3 units + 5 parallel branches of 2 units (3.4)    R2a = R2b = 25 + the same (25.4)
*   R2/R1 = 7.47 centres the slope between the slow and fast corners (architecture.md, F6);
*   RS/R2 = 0.787 puts VTOP at 0.800 V at 27 C, tt
*   RS  = 20 units, 0.6 V tap after 15 of them from VSS
* Branch current about 2.3 uA at 27 C, tt (about 4.5 uA at slow, 125 C).
*
* Mirror (design-review F1, F2; second review of the plan, case 1): M3 sits at VTOP = 0.8 V, so
* its VSD is only 0.28 V at 1.08 V, where a pfet_lv's gds/I is 4-6 %/V hot whatever its L.
* M1 and M2 are therefore held at the same drain voltage by the cascodes MC1 and MC2, whose gate
* VGC = VTOP - VSG(MR): MR is one finger of the cascodes' 4/2 um at I/8, the same current density
* as each of MC1's eight fingers, so V(D1) = V(D2) = VTOP within a few mV across PVT. Equal VSD
* gives equal gds/I, which the loop then cancels (line, PSRR, and the hot sag of F2).
* MC1, MC2, MR and MC5 each sit in an n-well of their own tied to their source: no body effect,
* so D1 - VTOP does not move with VDD. MR's current, I/8 from M5, leaves through MN6/MN7; M3's
* ninth unit supplies it, so the string still carries I (M3 = 9 units, M1 = M2 = 8, M5 = 1).
* MC5 holds M5's drain at VTOP too, so I5 follows VDD as M3's units do.
* A drain of M1 above VTOP could in principle hold a second state with M3 in triode; runs
* started from VTOP, D1 and D2 near VDD return to the regulating point (doc/failures.md).
.subckt mg_core VDD VSS PB VA VB RSEL VREF
* pfet_lv mirror unit: w 3 um, l 9 um (W/L 0.33), about 0.3 uA a unit at 27 C: moderate
* inversion at long L (architecture.md, "Mirror"). VSG is 0.38-0.55 V over the corners, so PB
* sits inside the amplifier's output range (VDD - 0.37..0.75 V); a unit of W/L 5 put PB within
* 0.21 V of VDD hot, where the amplifier's output cascode leaves saturation, and a unit of W/L
* 0.2 (3/15 um) left M3 at the edge of saturation hot (VSD 0.28 V against VDsat 0.27 V,
* gds/I 0.29 /V), so the few mV between D1 and VTOP cost 10 dB of PSRR (doc/failures.md).
* At W/L 0.33 gds/I is 0.12 /V at 125 C. 27 um^2 a unit: M3 against M1 about 0.4% (sigma).
XM1 d1 PB VDD VDD sg13_lv_pmos w=3u l=9u m=8
XM2 d2 PB VDD VDD sg13_lv_pmos w=3u l=9u m=8
* M3: 8 units for the string plus one for MR's current
XM3 vtop PB VDD VDD sg13_lv_pmos w=3u l=9u m=9
* cascodes: 8 fingers of 4/2 um, weak inversion at I (VSD 0.05-0.4 V)
XMC1 d1 vgc VA d1 sg13_lv_pmos w=4u l=2u m=8
XMC2 d2 vgc VB d2 sg13_lv_pmos w=4u l=2u m=8
* MR: one cascode finger at I/8, so VGC = VTOP - VSG(finger at I/8)
XMR vtop vgc vgc vtop sg13_lv_pmos w=4u l=2u
* M5: one mirror unit (I/8), so that M3's ninth unit supplies MR's current; held at VTOP by
* MC5 (one finger, like MR), so I5 follows VDD as M3's units do.
XM5 d5 PB VDD VDD sg13_lv_pmos w=3u l=9u
XMC5 d5 vgc n5 d5 sg13_lv_pmos w=4u l=2u
* M5b: the narrowest pfet at l 80 um, uncascoded: about 0.6% of MR's current. It breaks the
* cascodes' own zero state: with PB pulled low at start-up and VTOP near VDD, MC5 alone carries
* nothing and VGC would float up with VTOP, holding MC1/MC2 off; M5b pulls VGC down through
* MN6/MN7 instead (doc/failures.md). Its share moves VREF by under 0.1% and the PSRR by
* under 0.01 %/V. (At 5% of the unit and l 15 um it set MR 2.5% above I/8 and D1 1.7 mV
* below VTOP.)
XM5b n5 PB VDD VDD sg13_lv_pmos w=0.15u l=80u
* MN6/MN7: 1/16 um, narrow and long, in strong inversion, so VGS(MN6) sits near VGC and the
* copy matches within a few % over PVT (a 4% error moves VTOP 0.5%)
XMN6 n5 n5 VSS VSS sg13_lv_nmos w=1u l=16u
XMN7 vgc n5 VSS VSS sg13_lv_nmos w=1u l=16u
*
* Q1: 9 npn13G2 units, Q2: 72, each its own instance (each draws its own IS mismatch;
* a copy made with m would share one draw). Diode-connected, collector on the base.
* selft=0: at 0.1-0.3 uA a unit there is no self-heating, and the self-heating node
* stalls the solver at zero current.
XQ1_0 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_1 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_2 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_3 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_4 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_5 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_6 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_7 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_8 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ2_0 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_1 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_2 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_3 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_4 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_5 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_6 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_7 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_8 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_9 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_10 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_11 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_12 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_13 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_14 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_15 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_16 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_17 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_18 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_19 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_20 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_21 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_22 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_23 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_24 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_25 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_26 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_27 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_28 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_29 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_30 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_31 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_32 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_33 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_34 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_35 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_36 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_37 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_38 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_39 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_40 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_41 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_42 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_43 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_44 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_45 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_46 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_47 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_48 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_49 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_50 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_51 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_52 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_53 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_54 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_55 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_56 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_57 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_58 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_59 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_60 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_61 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_62 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_63 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_64 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_65 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_66 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_67 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_68 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_69 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_70 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_71 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
*
* R1: VB to Q2's emitters, 3 units, then 5 parallel branches of 2 units (0.4 unit): 3.4 units
XR1_0 VB r1_0 VSS rhigh w=2u l=22u
XR1_1 r1_0 r1_1 VSS rhigh w=2u l=22u
XR1_2 r1_1 r1_2 VSS rhigh w=2u l=22u
XR1_g0a r1_2 r1_g0 VSS rhigh w=2u l=22u
XR1_g0b r1_g0 e2 VSS rhigh w=2u l=22u
XR1_g1a r1_2 r1_g1 VSS rhigh w=2u l=22u
XR1_g1b r1_g1 e2 VSS rhigh w=2u l=22u
XR1_g2a r1_2 r1_g2 VSS rhigh w=2u l=22u
XR1_g2b r1_g2 e2 VSS rhigh w=2u l=22u
XR1_g3a r1_2 r1_g3 VSS rhigh w=2u l=22u
XR1_g3b r1_g3 e2 VSS rhigh w=2u l=22u
XR1_g4a r1_2 r1_g4 VSS rhigh w=2u l=22u
XR1_g4b r1_g4 e2 VSS rhigh w=2u l=22u
* R2a: VA to VSS, 25 units, then 5 parallel branches of 2 units: 25.4 units
XR2a_0 VA r2a_0 VSS rhigh w=2u l=22u
XR2a_1 r2a_0 r2a_1 VSS rhigh w=2u l=22u
XR2a_2 r2a_1 r2a_2 VSS rhigh w=2u l=22u
XR2a_3 r2a_2 r2a_3 VSS rhigh w=2u l=22u
XR2a_4 r2a_3 r2a_4 VSS rhigh w=2u l=22u
XR2a_5 r2a_4 r2a_5 VSS rhigh w=2u l=22u
XR2a_6 r2a_5 r2a_6 VSS rhigh w=2u l=22u
XR2a_7 r2a_6 r2a_7 VSS rhigh w=2u l=22u
XR2a_8 r2a_7 r2a_8 VSS rhigh w=2u l=22u
XR2a_9 r2a_8 r2a_9 VSS rhigh w=2u l=22u
XR2a_10 r2a_9 r2a_10 VSS rhigh w=2u l=22u
XR2a_11 r2a_10 r2a_11 VSS rhigh w=2u l=22u
XR2a_12 r2a_11 r2a_12 VSS rhigh w=2u l=22u
XR2a_13 r2a_12 r2a_13 VSS rhigh w=2u l=22u
XR2a_14 r2a_13 r2a_14 VSS rhigh w=2u l=22u
XR2a_15 r2a_14 r2a_15 VSS rhigh w=2u l=22u
XR2a_16 r2a_15 r2a_16 VSS rhigh w=2u l=22u
XR2a_17 r2a_16 r2a_17 VSS rhigh w=2u l=22u
XR2a_18 r2a_17 r2a_18 VSS rhigh w=2u l=22u
XR2a_19 r2a_18 r2a_19 VSS rhigh w=2u l=22u
XR2a_20 r2a_19 r2a_20 VSS rhigh w=2u l=22u
XR2a_21 r2a_20 r2a_21 VSS rhigh w=2u l=22u
XR2a_22 r2a_21 r2a_22 VSS rhigh w=2u l=22u
XR2a_23 r2a_22 r2a_23 VSS rhigh w=2u l=22u
XR2a_24 r2a_23 r2a_24 VSS rhigh w=2u l=22u
XR2a_g0a r2a_24 r2a_g0 VSS rhigh w=2u l=22u
XR2a_g0b r2a_g0 VSS VSS rhigh w=2u l=22u
XR2a_g1a r2a_24 r2a_g1 VSS rhigh w=2u l=22u
XR2a_g1b r2a_g1 VSS VSS rhigh w=2u l=22u
XR2a_g2a r2a_24 r2a_g2 VSS rhigh w=2u l=22u
XR2a_g2b r2a_g2 VSS VSS rhigh w=2u l=22u
XR2a_g3a r2a_24 r2a_g3 VSS rhigh w=2u l=22u
XR2a_g3b r2a_g3 VSS VSS rhigh w=2u l=22u
XR2a_g4a r2a_24 r2a_g4 VSS rhigh w=2u l=22u
XR2a_g4b r2a_g4 VSS VSS rhigh w=2u l=22u
* R2b: VB to VSS, as R2a
XR2b_0 VB r2b_0 VSS rhigh w=2u l=22u
XR2b_1 r2b_0 r2b_1 VSS rhigh w=2u l=22u
XR2b_2 r2b_1 r2b_2 VSS rhigh w=2u l=22u
XR2b_3 r2b_2 r2b_3 VSS rhigh w=2u l=22u
XR2b_4 r2b_3 r2b_4 VSS rhigh w=2u l=22u
XR2b_5 r2b_4 r2b_5 VSS rhigh w=2u l=22u
XR2b_6 r2b_5 r2b_6 VSS rhigh w=2u l=22u
XR2b_7 r2b_6 r2b_7 VSS rhigh w=2u l=22u
XR2b_8 r2b_7 r2b_8 VSS rhigh w=2u l=22u
XR2b_9 r2b_8 r2b_9 VSS rhigh w=2u l=22u
XR2b_10 r2b_9 r2b_10 VSS rhigh w=2u l=22u
XR2b_11 r2b_10 r2b_11 VSS rhigh w=2u l=22u
XR2b_12 r2b_11 r2b_12 VSS rhigh w=2u l=22u
XR2b_13 r2b_12 r2b_13 VSS rhigh w=2u l=22u
XR2b_14 r2b_13 r2b_14 VSS rhigh w=2u l=22u
XR2b_15 r2b_14 r2b_15 VSS rhigh w=2u l=22u
XR2b_16 r2b_15 r2b_16 VSS rhigh w=2u l=22u
XR2b_17 r2b_16 r2b_17 VSS rhigh w=2u l=22u
XR2b_18 r2b_17 r2b_18 VSS rhigh w=2u l=22u
XR2b_19 r2b_18 r2b_19 VSS rhigh w=2u l=22u
XR2b_20 r2b_19 r2b_20 VSS rhigh w=2u l=22u
XR2b_21 r2b_20 r2b_21 VSS rhigh w=2u l=22u
XR2b_22 r2b_21 r2b_22 VSS rhigh w=2u l=22u
XR2b_23 r2b_22 r2b_23 VSS rhigh w=2u l=22u
XR2b_24 r2b_23 r2b_24 VSS rhigh w=2u l=22u
XR2b_g0a r2b_24 r2b_g0 VSS rhigh w=2u l=22u
XR2b_g0b r2b_g0 VSS VSS rhigh w=2u l=22u
XR2b_g1a r2b_24 r2b_g1 VSS rhigh w=2u l=22u
XR2b_g1b r2b_g1 VSS VSS rhigh w=2u l=22u
XR2b_g2a r2b_24 r2b_g2 VSS rhigh w=2u l=22u
XR2b_g2b r2b_g2 VSS VSS rhigh w=2u l=22u
XR2b_g3a r2b_24 r2b_g3 VSS rhigh w=2u l=22u
XR2b_g3b r2b_g3 VSS VSS rhigh w=2u l=22u
XR2b_g4a r2b_24 r2b_g4 VSS rhigh w=2u l=22u
XR2b_g4b r2b_g4 VSS VSS rhigh w=2u l=22u
* RS: VTOP to VSS, 20 units; rs_4 is the 0.6 V tap (15 units above VSS)
XRS_0 vtop rs_0 VSS rhigh w=2u l=22u
XRS_1 rs_0 rs_1 VSS rhigh w=2u l=22u
XRS_2 rs_1 rs_2 VSS rhigh w=2u l=22u
XRS_3 rs_2 rs_3 VSS rhigh w=2u l=22u
XRS_4 rs_3 rs_4 VSS rhigh w=2u l=22u
XRS_5 rs_4 rs_5 VSS rhigh w=2u l=22u
XRS_6 rs_5 rs_6 VSS rhigh w=2u l=22u
XRS_7 rs_6 rs_7 VSS rhigh w=2u l=22u
XRS_8 rs_7 rs_8 VSS rhigh w=2u l=22u
XRS_9 rs_8 rs_9 VSS rhigh w=2u l=22u
XRS_10 rs_9 rs_10 VSS rhigh w=2u l=22u
XRS_11 rs_10 rs_11 VSS rhigh w=2u l=22u
XRS_12 rs_11 rs_12 VSS rhigh w=2u l=22u
XRS_13 rs_12 rs_13 VSS rhigh w=2u l=22u
XRS_14 rs_13 rs_14 VSS rhigh w=2u l=22u
XRS_15 rs_14 rs_15 VSS rhigh w=2u l=22u
XRS_16 rs_15 rs_16 VSS rhigh w=2u l=22u
XRS_17 rs_16 rs_17 VSS rhigh w=2u l=22u
XRS_18 rs_17 rs_18 VSS rhigh w=2u l=22u
XRS_19 rs_18 VSS VSS rhigh w=2u l=22u
*
* RSEL inverter: minimum devices, it switches only once
XINVp rselb RSEL VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XINVn rselb RSEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Transmission gates into VREF; they carry no DC current, only the load's charge.
* The pfet carries 0.8 V (VSG 0.8 V when on); the nfet helps at 0.6 V. w 2 um keeps
* Ron well under 50 kOhm at 1.08 V.
XT1p VREF rselb vtop VDD sg13_lv_pmos w=2u l=0.13u
XT1n VREF RSEL vtop VSS sg13_lv_nmos w=2u l=0.13u
XT0p VREF RSEL rs_4 VDD sg13_lv_pmos w=2u l=0.13u
XT0n VREF rselb rs_4 VSS sg13_lv_nmos w=2u l=0.13u
.ends mg_core
