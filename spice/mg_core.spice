* mg_core: Banba core of meegap with its mirror, cascodes, output string and RSEL switch
.subckt mg_core VDD VSS PB VA VB RSEL VREF S
* mirror finger 4/8.7 um, two to a unit (W/L 0.92): wide for headroom at 1.08 V hot, but no
* wider, so that PB stays below VDD - 0.295 V hot, the amplifier's tested top. 3/9 um units left
* 26-31 mV of VSD - VDsat.
XM1 d1 PB VDD VDD sg13_lv_pmos w=4u l=8.7u m=16
XM2 d2 PB VDD VDD sg13_lv_pmos w=4u l=8.7u m=16
* M3: 8 units for the string, one for MR's current
XM3 vtop PB VDD VDD sg13_lv_pmos w=4u l=8.7u m=18
* cascodes hold D1 and D2 at VTOP, so M1, M2 and M3 see one VSD
XMC1 d1 vgc VA d1 sg13_lv_pmos w=4u l=2u m=8
XMC2 d2 vgc VB d2 sg13_lv_pmos w=4u l=2u m=8
* MR: one cascode finger at I/8, the density of each MC1 finger
XMR vtop vgc vgc vtop sg13_lv_pmos w=4u l=2u
* M5: one unit (I/8) for MR, held near VTOP by MC5 so it follows VDD as M3 does
XM5 d5 PB VDD VDD sg13_lv_pmos w=4u l=8.7u m=2
* MC5: 5/2 um, 1.25 times MR. With the mirror in triode, D5 and VTOP both sit at VDD, MC5 then
* passes 1.25 times MR's current at one VSG, and MN7 pulls VGC down until M5 leaves triode. As wide
* as MR, the two matched, and a mismatch sample could stay in that state with the cascodes setting
* the current. In regulation M5 sets MC5's current, and the extra width puts D5 nVT ln 1.25
* (6-10 mV) under VTOP. Twice MR's width escaped faster but cost 8 dB of PSRR hot, as M5 then sat
* 30 mV further from triode than M3.
XMC5 d5 vgc n5 d5 sg13_lv_pmos w=5u l=2u
* drawn dummies sharing MR's and MC5's drains
XMRd vgc vtop vtop vtop sg13_lv_pmos w=4u l=2u
XMC5d n5 d5 d5 d5 sg13_lv_pmos w=5u l=2u
* MN6/MN7: self-cascoded copy, a long bottom device under a wide top one on the same gate, so the
* bottoms sit at one VDS while VGC moves 0.35-0.54 V. Plain 1/16 um devices copied 1.7% high hot.
* Each bottom is 0.5/20 um as two 0.5/10 um in series, inside the kit's model range.
XMN6a x6 n5 y6 VSS sg13_lv_nmos w=0.5u l=10u
XMN6b y6 n5 VSS VSS sg13_lv_nmos w=0.5u l=10u
XMN6C n5 n5 x6 VSS sg13_lv_nmos w=8u l=2u ng=2
XMN7a x7 n5 y7 VSS sg13_lv_nmos w=0.5u l=10u
XMN7b y7 n5 VSS VSS sg13_lv_nmos w=0.5u l=10u
XMN7C vgc n5 x7 VSS sg13_lv_nmos w=8u l=2u ng=2
* MSG: breaks the cascodes' zero state, pulling VGC down while the start-up node S is high. Thick
* oxide, so with S at VSS it leaks pA into VGC; weak, since at 1/2 um its pull stopped the power-on
* transient at slow_mos. A bleed from PB into MN6 ran MR 0.8% dense hot. Two 0.3/10 um in series.
XMSGa vgc S msg VSS sg13_hv_nmos w=0.3u l=10u
XMSGb msg S VSS VSS sg13_hv_nmos w=0.3u l=10u
*
* Q1 25 units, Q2 200, each its own instance, as each draws its own IS mismatch. 25:200 cuts the
* npn term of the spread to 0.6 of 9:72's, and the array to 17 x 17 with its dummies.
* selft=0: nothing heats at 0.1 uA a unit, and the thermal node stalls the solver at zero current.
XQ1_0 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_1 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_2 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_3 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_4 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_5 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_6 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_7 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_8 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_9 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_10 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_11 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_12 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_13 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_14 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_15 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_16 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_17 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_18 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_19 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_20 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_21 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_22 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_23 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_24 VA VA VSS VSS npn13G2 Nx=1 selft=0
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
XQ2_72 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_73 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_74 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_75 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_76 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_77 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_78 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_79 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_80 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_81 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_82 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_83 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_84 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_85 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_86 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_87 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_88 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_89 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_90 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_91 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_92 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_93 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_94 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_95 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_96 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_97 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_98 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_99 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_100 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_101 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_102 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_103 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_104 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_105 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_106 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_107 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_108 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_109 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_110 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_111 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_112 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_113 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_114 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_115 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_116 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_117 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_118 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_119 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_120 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_121 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_122 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_123 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_124 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_125 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_126 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_127 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_128 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_129 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_130 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_131 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_132 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_133 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_134 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_135 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_136 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_137 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_138 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_139 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_140 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_141 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_142 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_143 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_144 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_145 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_146 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_147 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_148 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_149 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_150 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_151 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_152 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_153 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_154 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_155 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_156 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_157 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_158 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_159 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_160 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_161 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_162 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_163 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_164 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_165 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_166 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_167 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_168 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_169 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_170 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_171 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_172 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_173 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_174 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_175 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_176 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_177 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_178 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_179 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_180 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_181 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_182 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_183 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_184 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_185 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_186 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_187 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_188 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_189 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_190 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_191 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_192 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_193 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_194 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_195 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_196 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_197 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_198 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_199 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
*
* R1: 3.22 units (3, then nine pairs in parallel); R2/R1 = 7.91 sets the slope between the slow and
* fast corners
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
XR1_g5a r1_2 r1_g5 VSS rhigh w=2u l=22u
XR1_g5b r1_g5 e2 VSS rhigh w=2u l=22u
XR1_g6a r1_2 r1_g6 VSS rhigh w=2u l=22u
XR1_g6b r1_g6 e2 VSS rhigh w=2u l=22u
XR1_g7a r1_2 r1_g7 VSS rhigh w=2u l=22u
XR1_g7b r1_g7 e2 VSS rhigh w=2u l=22u
XR1_g8a r1_2 r1_g8 VSS rhigh w=2u l=22u
XR1_g8b r1_g8 e2 VSS rhigh w=2u l=22u
* R2a: 25.5 units (25, then two in parallel)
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
XR2a_p0 r2a_24 VSS VSS rhigh w=2u l=22u
XR2a_p1 r2a_24 VSS VSS rhigh w=2u l=22u
* R2b: as R2a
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
XR2b_p0 r2b_24 VSS VSS rhigh w=2u l=22u
XR2b_p1 r2b_24 VSS VSS rhigh w=2u l=22u
* RS: 20 units, RS/R2 = 0.784 puts VTOP near 0.800 V; rs_4 is the 0.6 V tap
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
* RSEL inverter
XINVp rselb RSEL VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XINVn rselb RSEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* transmission gates: no DC current; w 2 um keeps Ron under 50 kOhm at 1.08 V
XT1p VREF rselb vtop VDD sg13_lv_pmos w=2u l=0.13u
XT1n VREF RSEL vtop VSS sg13_lv_nmos w=2u l=0.13u
XT0p VREF RSEL rs_4 VDD sg13_lv_pmos w=2u l=0.13u
XT0n VREF rselb rs_4 VSS sg13_lv_nmos w=2u l=0.13u
.ends mg_core
