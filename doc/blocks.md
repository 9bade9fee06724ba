# The amplifier, the bias and the start-up

meegap is one self-biased loop. The core (`mg_core`) sets two branch currents through the mirror
gates PB, the error amplifier (`mg_amp`) drives PB until the core's nodes VA and VB are equal,
the bias generator (`mg_bias`) takes the amplifier's tail current from the core itself, and the
start-up (`mg_start`) pulls the loop out of its one other state, in which every current is zero.
This note covers the three small blocks around the core. Figures are schematic (`signoff sim`,
tt at 27 C unless named); doc/characterisation.md has the corner runs.

## Error amplifier (mg_amp)

| Port | Direction | Use |
|---|---|---|
| INP | in | VB; OUT rises when INP rises above INN |
| INN | in | VA |
| OUT | out | PB, the mirror gates of the core; high impedance |
| IBN | in | Ibias from mg_bias, 0.9 uA at 27 C, PTAT |
| S | in | the start-up node; high while the start-up kicks |
| VDD, VSS | supply | |

The amplifier has an nMOS and a pMOS input pair, both in weak inversion, whose tails sum to one
bias through a current switch (MSW). The switch's gate sits on X, the gate of the diode MB0,
only 0.12-0.27 V above VSS. We put it that low so that the handover between the pairs ends below
0.32 V of common mode at every corner, under the lowest VA the core reaches in regulation
(0.45 V at fast and 125 C in the start-up runs). In regulation the nMOS pair therefore carries the
whole tail, and the offset never moves from one pair to the other over temperature or supply.
The pMOS pair only works at start-up, when VA and VB are near 0 V. Either way Gm = Ibias/(2nVT).

MP1 has nine fingers against MP2's eight. That is a deliberate offset of about -4 mV in the pMOS
pair alone, so that with both inputs near 0 V and little bias the output is pulled low and the
reference turns on. In regulation the pMOS pair carries at most 0.03% of the tail, and the
offset it adds is about 1 uV.

Both pairs fold into one summing stage whose top mirror is referenced to VDD. OUT then follows
a step on VDD with no change at the inputs, which is what the core's mirror gates need. The
compensation capacitor (5 pF MIM, `cc`) also goes from OUT to VDD. Note that PB carries about
15 pF of mirror gates besides it.

The top must let OUT reach PB's highest point, VDD - 0.295 V at the fast corner, 125 C, with
60 dB of gain. At 125 C a pfet needs about 4 VT (0.14 V) of VSD to leave triode, and OUT's top is
the mirror MT2 and the cascode MC2 in series, so the top is sized for the least VDsat:
MT1/MT2 are 16/8 um (W/L 2, moderate inversion, 128 um² each, so their VT mismatch costs about
0.25 mV at the input), MC1/MC2 are 40/2 um (W/L 20, weak inversion), and the cascode bias diode
MPCB (2.5/4 um) leaves MT2 a VSD of 0.07-0.11 V, a little under its VDsat, and gives MC2 the
rest. MT1's gate D1, the balanced output, then sits
near the core's mirror gates at every corner, because MT1 and a core mirror unit run at similar
current densities. The folded branches carry 2 units of MPX (0.23 In), which raises the output
resistance. A top of W/L 0.25 in strong inversion, as first built, gave 41 dB at VDD - 0.27 V.

The kit's nMOS devices have a low output resistance in weak inversion, so every nMOS mirror fed
from IBN is cascoded and the output's nMOS cascodes are regulated (MA1, MA2). Without that the
gain and the tail currents move by tens of percent per volt.

Every device lies inside the range over which the kit's PSP models are fitted (L up to 10 um,
fingers up to 10 um wide). The longer ones are series stacks of fingers on one gate: MND and
each unit of MBS1 and MBS2 (4/20 um) are two 4/10 um devices, and MAL1 and MAL2 (1/20 um) two
1/10 um devices. `tests/test_netlists.py` reads every netlist in `spice/` against the ranges in
the headers of the kit's model files.

At power-up the folded branches wait for VBF, the gate of MFD, MF1, MF2 and MPX. VBF starts near
VDD, and only MFC's share of the tail (0.1-0.15 uA) pulls it down, into about 5 pF of gates.
That took 5-10 us after the bias arrived, and meanwhile VB - VA sat at +100 mV or more with PB
still. MSF, three 0.15/10 um nfets in series gated by the start-up node S, pulls VBF down while
the start-up kicks. MFD then clamps VBF a little under its operating point, so the branches
already run when the tail current arrives. At slow, -40 C, 1.08 V, RSEL 0 (schematic), S falls
0.8 us after the ramp ends and PB starts to rise about 1.5 us later, where it used to stay put
for 5 us or more. A stronger MSF of two such devices made the power-on transient of single
operating points stop on "timestep too small" at fast, 1.32 V (`doc/failures.md`). In regulation
S is within 10 mV of VSS and MSF carries nothing.

Operating point at 27 C, Ibias 1 uA, CM 0.6 V: tail 1.01 uA, all of it in the nMOS pair; top
sources 0.45 uA each, mirror 0.40 uA each, bottom sinks 0.35 uA each; 3.3 uA from VDD besides
Ibias. V(IBN) is 0.41 V at tt, 0.57 V at slow and -40 C, 0.20 V at fast and 125 C.

The amplifier's testbench (`benches/amp.sp`, `make amp`) feeds IBN from a PTAT current source,
loads OUT with 3 pF to VDD and holds OUT with a slow servo on INP at the gate of one core mirror
unit fed the core's unit current (a PTAT stand-in, 0.29 uA at 27 C), which is where the loop
holds PB at that corner and temperature. It prints:

| Figure | Meaning |
|---|---|
| vos_uv | INP - INN that puts OUT at the mirror unit's gate, CM 0.6 V (systematic offset) |
| iamp_ua | current from VDD less Ibias |
| dvin_dvdd_uv_per_v | change of the offset per volt of VDD |
| vos_cm_span_uv | spread of the offset over CM 0.38-0.78 V |
| gain_db, gain_top_db, gain_bot_db | DC gain with OUT at the mirror unit's gate, at VDD - 0.295 V and at VDD - 0.75 V |
| f_dom_hz, p2_mhz | dominant pole, and where the phase reaches -135 degrees |
| gm_us, gm_spread_pct | Gm at CM 0.6 V, and its largest deviation over CM 0.05-0.8 V |
| handover_v | CM above which the nMOS pair carries 95% of the tail |
| out_start_v | OUT with both inputs at 0 V and a tenth of the bias |

## Bias generator (mg_bias)

| Port | Direction | Use |
|---|---|---|
| VA | in | base of Q3, the core's Q1 node |
| IBN | out | Ibias into the amplifier |
| BUP | out | tells the start-up that bias flows |
| VDD, VSS | supply | |

Q3 is three npn13G2 units like Q1's, with their bases on VA, so it carries 3/25 of Q1's current,
(VT ln 8 / R1) · 3/25. That current is PTAT divided by R1's temperature coefficient. The pfet
diode MB1 (two units) takes it, and MB2 (15 units) copies it 7.5 times into IBN, about 0.9 uA at
27 C, tt. MB3 (one unit) copies half of it into the long nfet diode MB4, whose gate is BUP.

Q3's size follows the core's array. Beside a 9-unit Q1 it was one unit. With Q1 at 25 units each
unit carries I/25, so Q3 is three units, which keeps its current near the I/9 of before, and MB2
and MB3 are trimmed together against the two-unit MB1. MB3 copies only half because BUP has two
jobs that pull apart. Before the core conducts, BUP rests on the leakage that MB1 copies from Q3.
If BUP rises on that leakage, MSC holds S down and the start-up waits. With MB3 copying one to one,
three units of Q3 leaked enough at fast, 125 C, 1.08 V to stretch the start-up to 56 us
(`doc/failures.md`, entry 51). In regulation BUP must stay high enough for MSC to hold S near VSS
when cold. At half the copy BUP's lowest point over temperature is 0.380 V at slow_mos and S stays
within 6.9 mV with bias flowing at every corner of the bias bench.

Because Q3 only conducts once VA is above about 0.4 V, the bias is a slave of the core. The whole
reference then has exactly one degenerate state, with every current at zero, and one start-up
removes it.

MB4 is 0.5/32 um, built as four 0.5/8 um devices in series. The long diode keeps BUP at 0.31 V or
more at every corner, which MSC in the start-up needs to hold its node S near VSS when it is cold
(see below).

The bias testbench (`benches/bias.sp`) drives VA from a stand-in for Q1: 25 npn13G2 units fed
with VT ln 8 / R1, where R1 is built of the core's own rhigh units, so the corner's sheet
resistance and temperature coefficient reach the current as they do in the core. IBN is loaded
by the amplifier and BUP by the start-up. One operating point is solved at each of eight
temperatures from -40 to 125 C.

| Figure | Meaning |
|---|---|
| ibias_min_ua, ibias_max_ua, ibias_27c_ua | Ibias over temperature, and at 27 C |
| ptat_ratio | Ibias(125 C) / Ibias(-40 C), over the ratio of absolute temperatures |
| isupply_27c_ua | the block's own current from VDD at 27 C |
| bup_min_v | lowest BUP over temperature |
| vs_max_mv | highest V(S) of the start-up over temperature |
| va_cold_v, va_hot_v | VA at -40 and 125 C |

## Start-up (mg_start)

| Port | Direction | Use |
|---|---|---|
| PB | out | pulled low to start the loop |
| BUP | in | from mg_bias |
| S | out | the start-up node, high while the start-up kicks; drives MSG in mg_core and MSF in mg_amp |
| VDD, VSS | supply | |

The start-up has three transistors, in the manner of section 2.2 of "A bandgap reference based
on the Banba structure, with a self-starting circuit and an amplifier module" (title in
translation). MSA, a long and narrow pfet with its gate on VSS, always pulls the node S up
weakly. With S high, MSB pulls the mirror gates PB low and every current in the core starts.
Once bias flows, BUP turns MSC on, S falls to within a few mV of VSS and MSB lets go. S is
also a port: in the core it drives MSG, a weak thick-oxide nfet that pulls the cascodes' gate
down during the same kick, so the cascodes start with the mirror (`doc/core.md`), and in the
amplifier MSF, which readies the folded branches (above). MSA is 0.3/30 um, drawn as three
0.3/10 um devices in series on one gate, so the start-up is still three transistors.

The start-up no longer has to end every state but the zero one. Once S has fallen, the core can
in principle hold a second live state, with the mirror in triode and the cascodes setting the
current. MC5 in the core, 1.25 times MR's width, makes that state unstable (`doc/core.md`), so
nothing in the start-up has to watch for it.

MSB is a thick-oxide nfet of 1/2 um. An LV device leaked 12 nA into PB at fast and 125 C, which
the amplifier has to cancel with an input offset; the thick-oxide device leaks 3.6 pA there with PB at 0.9 V.

MSC's width is set by two cases that pull in opposite ways. Cold, MSC must sink MSA's current
with little voltage on S, or MSB starts to conduct again. Hot and fast, MSC's own leakage in the
off state must stay below MSA's current, or S never rises and the reference never starts. We
tried MSC four times wider, with MB4 at 16 um: V(S) in regulation dropped to about 1 mV, but at
fast and 125 C the reference stayed off at every supply and range. The fix went into the bias
instead, where MB4's longer channel (32 um) lifts BUP and MSC stays at 4/0.5 um.

## Start-up testbench and its figures

`benches/startup.sp` first solves the regulating operating point (a power-on transient, then an
`.op`). It then ramps VDD from 0 V and runs on for 90 us after the ramp. The ramp is 10 us by
default, as in the specification's start-up row. The parameters `ramp_us`, `pause_v` and
`pause_us` change it (for example `--at ramp_us=1000`, or `--at pause_v=0.8 --at pause_us=20`
for a ramp that stops at 0.8 V for 20 us). The deck writes its stop time into
`startup_op.raw`, so that `meegap.post` can tell a run that stopped early.

| Figure | Meaning |
|---|---|
| settle_us | from the end of the ramp until VREF stays within 1% of its final value |
| degenerate | 0 when the end state matches the `.op` within 0.5%, V(S) is at most 50 mV, VDD - VTOP is at least 0.1 V (the mirror out of triode) and VREF is flat within 0.1% over the last 20 us, else 1 |
| vref_peak_v | highest VREF after the ramp starts |
| over_us | time VREF spends above 1.1 x nominal after the ramp starts |

While MSB holds PB low, the mirror runs at full current and VREF follows VDD. Cold, that lasts
until the amplifier slews PB up, so VREF overshoots. The last two figures show how far and for
how long (doc/characterisation.md).
