* mg_bias: PTAT bias of meegap's amplifier, slaved to the core
.subckt mg_bias VDD VSS VA IBN BUP
* Q3: three units like Q1's on VA, so it carries 3/25 of the core's Q1 current, near the I/9 of the
* one unit beside a 9-unit Q1; selft=0 (0.1 uA heats nothing)
XQ3_0 pd VA VSS VSS npn13G2 Nx=1 selft=0
XQ3_1 pd VA VSS VSS npn13G2 Nx=1 selft=0
XQ3_2 pd VA VSS VSS npn13G2 Nx=1 selft=0
* MB1: long pfet diode, for a matched copy at 0.1 uA (weak inversion); two units
XMB1 pd pd VDD VDD sg13_lv_pmos w=1u l=4u m=2
* MB2: 15 units against MB1's 2, Ibias = 7.5 I(Q3) = 0.90 I
XMB2 IBN pd VDD VDD sg13_lv_pmos w=1u l=4u m=15
* MB3, MB4: BUP for the start-up. MB4 is 32 um long (four 0.5/8 um in series) to lift BUP (at
* least 0.31 V), so MSC holds S under 10 mV cold; at l 8 um S reached 43 mV (slow_mos, -40 C, 1.32 V).
XMB3 BUP pd VDD VDD sg13_lv_pmos w=1u l=4u m=1
XMB4a BUP BUP mb4a VSS sg13_lv_nmos w=0.5u l=8u
XMB4b mb4a BUP mb4b VSS sg13_lv_nmos w=0.5u l=8u
XMB4c mb4b BUP mb4c VSS sg13_lv_nmos w=0.5u l=8u
XMB4d mb4c BUP VSS VSS sg13_lv_nmos w=0.5u l=8u
.ends mg_bias
