# mg_core: the core

mg_core is the Banba core of meegap. Two diode-connected npn13G2 groups, Q1 (25 units) and Q2
(200 units, so 8 times Q1), carry equal currents set by a pfet_lv mirror. Each branch current is
I = VBE1/R2 + ΔVBE/R1, with ΔVBE = VT ln 8. A third mirror leg, M3, copies I into the tapped
string RS, so

    VTOP = (RS/R2) · (VBE1 + (R2/R1) · VT ln 8) = 0.800 V

in both ranges, and the 0.6 V range takes the tap 15 units up the 20-unit string. The amplifier
(mg_amp, outside the core) drives the mirror gates PB so that VA = VB. VREF is outside the loop,
so the load capacitance never touches stability.

Every resistor is the same rhigh unit (w 2 um, l 22 um, about 15.8 kOhm at 27 C), each unit its
own instance, so VREF rests on unit ratios:

| Resistor | Units | Built from |
|---|---|---|
| R1 (VB to Q2) | 3.22 | 3 in series, then nine pairs in parallel |
| R2a (VA to VSS), R2b (VB to VSS) | 25.5 each | 25 in series, then two in parallel |
| RS (VTOP to VSS) | 20 | 20 in series, 0.6 V tap (rs_4) 15 units above VSS |

R2/R1 = 7.91 centres the output's slope between the slow and fast corners, and RS/R2 = 0.784
puts VTOP at 0.798 V at 27 C, tt. R1 is 5% smaller than on the 9:72 core, so the PTAT part of
the branch current is 5% larger.

### The npn array

Each npn13G2 instance draws its own IS mismatch of 10% (one sigma), whatever its size, so the
spread of ΔVBE falls with the number of units as VT · 0.1 · √(1/n1 + 1/(8 n1)). That term is the
largest in the mismatch budget below, and the array is sized by it: 25:200 cuts it to 0.6 of the
9:72 array's, 16:128 would give 0.75 and 36:288 0.5. Each unit of Q1 now carries I/25 rather than
I/9, so VBE1 falls by VT ln(25/9), about 26 mV at 27 C, and its slope steepens by k/q · ln(25/9)
= 0.088 mV/K. R2/R1 rises from 7.47 to 7.91 to put the slope back between the corners (the runs
are in `doc/characterisation.md`), and the sum VBE1 + (R2/R1) ΔVBE, and with it VREF, stays
within 0.5% of the old value.

The array costs area and simulation time. It is drawn as 17 x 17 units with its dummy ring, and
the cell grows from 184.6 x 270.4 um to 184.6 x 359.1 um (66300 um², 33% more). Each unit brings
about eight internal nodes to the netlist. A tempco run of the extracted 9:72 core with every unit
copied four times took 2.1 times as long, so 36:288, which would have halved the npn term again,
would have pushed CI past its 30 minutes.

### Mismatch budget

`make budget` moves every device of the reference by one sigma of the kit's own mismatch, one at a
time, and records VREF at -40, 27 and 125 C (`meegap/budget.py`, operating points on the
schematics). The kit's figures are 10% of IS for each npn13G2 instance, 5%·um/√(W·L) of sheet
resistance for each rhigh unit, and 2.2 mV·um (pfet_lv) or 3.9 mV·um (nfet_lv) of threshold and
0.33% or 0.5%·um of mobility over √(m·W·L) for each MOS. The terms add as a root sum of squares.
The tempco term is the sigma of the slope from -40 to 125 C, which the box-method tempco of a
sample follows, as the bow of the nominal curve is small. Run of 2026-12-26 (slow, 1.08 V, RSEL 1),
on the 25:200 array with R1 still 3.4 units of five pairs:

| Term | Devices | Accuracy at -40 C (%) | Tempco (ppm/C) |
|---|---|---|---|
| Q1 | 25 | 0.359 | 15.6 |
| Amplifier (input pair offset) | 45 | 0.303 | 2.1 |
| M1/M2 | 2 | 0.296 | 7.3 |
| M3 | 1 | 0.187 | 4.7 |
| MN6/MN7 (MR's copy) | 6 | 0.185 | 6.0 |
| RS and its tap | 20 | 0.171 | 0.4 |
| R2b | 35 | 0.163 | 3.6 |
| R1 | 13 | 0.129 | 5.6 |
| Q2 | 200 | 0.113 | 5.0 |
| M5 | 1 | 0.063 | 1.8 |
| R2a | 35 | 0.060 | 1.3 |
| The rest (MR, MC5, cascodes, bias, start-up, switch) | 34 | 0.005 | 0.2 |
| Total | 410 | 0.686 | 20.8 |

Q1's term is larger than VT · 0.1 · √(1/25) times RS/R1, because Q1's own VBE reaches VREF
through RS/R2 as well. The run takes about two hours on two cores. Note that the kit's rhigh draws
are `gauss(1, 1)`, whose mean is one in ngspice, so in every mismatch sample all units sit about
0.68% high together. The ratios, and so VREF, hardly move.

The npn units are still the largest term, but no longer most of the total. The accuracy's
remaining spread sits in three terms of about 0.3% each: Q1, the amplifier's offset and the
M1/M2 pair. A sigma well under 0.7% would have to cut the last two as well. Halving the offset
needs an input pair of four times the area (its gate capacitance and the amplifier's second pole
grow with it), and halving the M1/M2 term needs mirror units of four times the area, which puts
about 60 pF on PB and costs the loop's phase margin. The tempco's spread is mostly Q1 (15.6 of
20.8 ppm/C). After it come M1/M2, MR's copy in MN6/MN7 (its drift over temperature) and R1, each
5-7 ppm/C.

## Mirror and cascodes

The mirror is built from one pfet_lv finger of 4/8.7 um, two fingers to a unit (W/L 0.92 a
unit, 70 um²), about 0.3 uA a unit at 27 C. The unit is sized between two bounds. At 1.08 V,
M3's drain sits at VTOP, so it has only VDD - VTOP across it (0.26 V at the slow corner, where
VTOP is 2.5% high hot), and VSD - VDsat shrinks with a narrower unit. At 1.32 V and 125 C at the
fast corner the unit's VSG is PB's distance from VDD, and the amplifier keeps 60 dB of gain only
up to VDD - 0.295 V, so a wider unit pushes PB out of its range. The bounds, from the headroom
bench on the schematic:

| Unit (W/L) | Least VSD - VDsat of M1-M3 at 1.08 V | Least VDD - PB at 1.32 V |
|---|---|---|
| 3/9 um (0.33), as first built | 26 mV (slow, 125 C) | 0.38 V |
| 2 x 4/6 um (1.33) | 88 mV | 0.272 V |
| 2 x 3/6 um (1.0) | 78 mV | 0.289 V |
| 2 x 4/8.5 um (0.94) | 75 mV (slow, 125 C) | 0.2949 V (fast, 125 C) |
| 2 x 4/8.7 um (0.92), as built | 74.6 mV (slow, 125 C); 80.4 mV at fast_mos | 0.2965 V (fast, 125 C) |

The two bounds do not overlap with this amplifier: 80 mV of headroom everywhere needs W/L 1.1
or more, and the amplifier's top needs 0.92 or less. We took the amplifier's gain, because its
offset enters VREF gained by R2/R1, and PSRR at the slow corner, 125 C, 1.08 V still reads over
60 dB with 75 mV. The miss is listed in `signoff/pending`.

M1 and M2 are held at M3's drain voltage by the cascodes MC1 and MC2 (eight fingers of 4/2 um
each), whose gate is VGC = VTOP - VSG(MR). MR is one finger of the same 4/2 um run at I/8, the
current density of each cascode finger, so D1 and D2 sit within a fraction of a mV of VTOP hot.
Equal VSD gives equal gds/I, which the loop then cancels in line regulation, PSRR and the hot
sag. MC1, MC2, MR and MC5 each sit in an n-well of their own tied to their source, so there is no
body effect and D1 - VTOP does not move with VDD. Cold, the cascode fingers sit at VSD = VTOP -
VA of about 0.1 V, right at their VDsat, while the diode MR sits at 0.46 V, so DIBL leaves D1 2
to 3 mV above VTOP. No row needs the cold figure, so MR's drain gets no replica of VA.

MR's current comes from M5, one mirror unit (I/8): M5 feeds MN6, and MN7 copies the current out
of VGC. M3 has a ninth unit that supplies MR, so the string still carries I (M1 = M2 = 8 units,
M3 = 9, M5 = 1). MC5 holds M5's drain near VTOP too, so M5 follows VDD as M3's units do. The kit's
nfet_lv has a gds/I near 0.1 /V at any length, and MN6's drain (its own gate, 0.3-0.64 V) and
MN7's (VGC, 0.35-0.54 V) differ, so a plain pair of 1/16 um devices copied 1.7% high at fast_mos,
125 C. MN6 and MN7 are therefore self-cascoded: a long bottom device (0.5/20 um, built as two
0.5/10 um in series, since the kit's models are fitted up to L = 10 um) under a wide top device
(8/2 um) on the same gate. The bottoms then sit at nearly the same VDS, and the copy holds
within 0.15% hot at tt, fast and the two crossings, and runs MR 0.9% lean at slow, 125 C. A 1% error of the copy moves
VTOP by about 0.12%.

The cascodes have a zero state of their own: with PB pulled low at start-up and VTOP near VDD,
MC5 carries nothing and VGC would float up with VTOP, holding MC1 and MC2 off. MSG, a weak
thick-oxide nfet of 0.3/20 um (two 0.3/10 um in series) from VGC to VSS, is driven by the
start-up node S, so it pulls VGC down exactly while the start-up kicks PB. In regulation S sits
within 10 mV of VSS and MSG leaks pA into VGC. An earlier bleed from PB into MN6 ran MR 0.8%
dense hot.

The cascodes can also hold a second, live state. With PB low, M1, M2, M3 and M5 can sit in deep
triode with their drains a few mV under VDD, and the cascodes then set the current. In that state
VTOP and D5 are both at VDD, so MR and MC5 see one VSG, and with equal widths MN7 sinks exactly
what MR sources: the loop through MR, MN6, MN7 and MC5 has a gain of one and nothing moves VGC.
The amplifier keeps VA = VB through the cascodes instead of the mirror, and VREF sits at the
tapped fraction of VDD (0.806 V in the 0.6 V range at 1.08 V). A mismatch sample with MR a little
stronger than MC5 powered up into it and stayed for 200 us (slow_mos, -40 C). Any pull on VGC
keyed on PB only moves the state, because the amplifier then finds a PB at which the pull
balances the imbalance and still regulates through the cascodes. So MC5 is 5/2 um, 1.25 times
MR's width. In the triode state it passes 1.25 times MR's current at the same VSG, MN7 pulls VGC
down, and VGC keeps falling until M5 leaves triode and sets MC5's current again. In regulation
that extra width only puts D5 nVT ln 1.25 (6-10 mV) under VTOP. Twice MR's width left the state
faster, but M5 then sat 20-30 mV further from triode than M3, and the difference in their gds/I
cost 8 dB of PSRR at tt, 125 C, 1.08 V. With 1.25 the hot PSRR at 1.08 V changes by -5 to +2 dB
over the five corners (`doc/characterisation.md`). The forced start from the state with MR's
threshold 4 mV nearer zero (the `cascode_state` bench) regulates within 32 us at every corner at
-40 C, where the circuit with MC5 as wide as MR stayed in it.

The RSEL inverter uses minimum devices. The two transmission gates carry no DC current, only
the load's charge. The pfet passes 0.8 V and the nfet helps at 0.6 V; w 2 um keeps the on
resistance under 50 kOhm at 1.08 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08-1.32 V, also every VDD well |
| VSS | ground | 0 V, the substrate tie and the only ground |
| PB | in | mirror gates, driven by mg_amp |
| VA | out | Q1 node, the amplifier's INN |
| VB | out | R1 and R2b node, the amplifier's INP |
| RSEL | in | 0: VREF = 0.600 V, 1: VREF = 0.800 V |
| VREF | out | the reference, into up to 10 pF |
| S | in | the start-up node, high while the start-up kicks; MSG's gate |

## Layout

`layout/mg_core.py` draws the cell with the kit's PCells (SG13_dev) and straight metal. `make
layout` writes `build/gds/mg_core.gds` and the picture below (it is generated, so it is
committed with its script). The script reads the npn13G2 and rhigh units from
`spice/mg_core.spice` by their name prefixes (XQ1_, XQ2_, XR1_, XR2a_, XR2b_, XRS_), so the size
of the npn array, the resistor groups and their series and parallel structure follow the
schematic. It stops with a message when the netlist holds a unit it can't place. Each row of
devices has a channel of Metal3 tracks above and below it. Metal2 stubs drop from each device
terminal to its net's track, and Metal4 lines join a net's tracks across channels. A Metal2 stub
that crosses a tap strip of its own net is tied to it with a Via1.

![mg_core layout](mg_core_layout.png)

From the bottom up (the cell is 184.6 x 359.1 um):

| Group | Placement |
|---|---|
| Q1, Q2 | 17 x 17 npn13G2 array at 8.5 um across and 12.54 um up. The inner 15 x 15 is made of 3 x 3 blocks, and Q1 is the centre unit of each block (25 units) and Q2 the other eight (200). With N1 units in Q1 (a square number, k²) the inner array is 3k x 3k. A ring of dummies with every terminal on VSS surrounds it. A ptap strip runs above each row of units, and every channel of the array is given the three tracks of the rows that hold Q1, so all rows have one pitch. |
| R1, R2a, R2b, RS | Two rows of 56 rhigh slots at 3 um pitch, all of one orientation, with two dummies at each end (a third at the end of the row with 51 units). RS is dealt as two groups, the 5 units from VTOP down to the tap rs_4 and the 15 from the tap to VSS. The five groups are dealt over both rows and then swapped until each group's centroid, and its mean squared distance from the centre along the rows, match the whole array's. Each group's units snake along the first row and back along the second. |
| MC5, MC1, MR, MC2 | Four n-wells side by side, each with an 8-finger device of L = 2 um and an ntap strip on its source net. The fingers are 4 um wide, and MC5's 5 um. MR and MC5 use the fourth finger, whose drain is the middle strip, so dummies sit on both sides of it. The fifth finger shares that drain and keeps its gate and source on the well's net, so the schematic lists it as a device of its own (XMRd, XMC5d). The other six fingers have every terminal on the well's net. To the right, the self-cascoded copy: the bottoms of MN6 and MN7 side by side between MN6C and MN7C (two 4/2 um fingers each), then MSG (thick oxide). Each bottom and MSG is a two-finger device of L = 10 um whose middle diffusion is the node between its two series halves. All sit under one ptap strip. |
| RSEL switch | The three small pfets in one VDD well, the three small nfets beside it under a ptap strip. VREF is labelled on its track just above them. |
| M1, M2, M3, M5 | Two rows of 26 fingers of 4/8.7 um and a dummy at each end, turned by 90 degrees at 5.5 um pitch, in one VDD well. The rows share the ntap strip between them, which takes every finger's source; drains and gates face the channel on the row's own side. The lower row is `- ABCCBAABCCBA CD ABCCBAABCCBA -` and the upper `- BACCABBACCAB DC BACCABBACCAB -` (A M1, B M2, C M3, D M5, - a dummy with every terminal on VDD), so M1, M2, M3 and M5 all have the array's centroid. |

VA and VB have Metal4 lines side by side over the same length. Their extracted wiring differs
(VA 176 fF, VB 58 fF, from `signoff extract` on 2026-12-26) because VA also runs along the five
rows of the npn array that hold Q1, while VB meets Q2 through R1. A substrate-tie ring surrounds
the cell, and the VSS line is tied to it at both ends. Every port is labelled in the top cell, on
Metal4 where the net has a Metal4 line and on Metal3 for RSEL, VREF and S.

Q1 and Q2 share the array's centre, and their mean squared distances from it differ by 4%, so a
gradient that grows with the square of the distance shifts both groups nearly alike. The script
prints these figures in pitches of the array, counting columns and rows from 0 at the ring's
lower left corner (the centre is column 8, row 8):

| Group | Units | Column | Row | Mean squared distance (pitch²) |
|---|---|---|---|---|
| Q1 | 25 | 8.000 | 8.000 | 36.00 |
| Q2 | 200 | 8.000 | 8.000 | 37.50 |

A column pitch and a row pitch count alike in the last column, although a row pitch is wider.
Both groups are symmetric in rows and columns, so half of each figure lies along each axis.

The script prints the resistor groups' figures below, with x from the rows' left edge and the
rows numbered 0 and 1 (`make layout` inside `.ci/run`, 2026-12-26 21:50 UTC, commit 5aaffe7).
The centre of all resistor units is at x 75.76 um, row 0.495. The table gives each group's mean
squared distance from it along the rows. Across the rows it is 0.250 or 0.251 row² for every
group, since every unit sits half a row from the line between the rows.

| Group | Units | x (um) | Row | Mean squared distance along x (um²) |
|---|---|---|---|---|
| R1 | 21 | 75.71 | 0.476 | 1695.3 |
| R2a | 27 | 75.78 | 0.481 | 1748.4 |
| R2b | 27 | 75.78 | 0.481 | 1636.4 |
| RS, VTOP to rs_4 | 5 | 75.60 | 0.600 | 1668.3 |
| RS, rs_4 to VSS | 15 | 75.80 | 0.533 | 1697.4 |

R1, R2a, R2b and the two parts of RS have odd unit counts, which can't split evenly over two
rows, so their row centroids sit 0.02 to 0.1 of a row from the centre.

The mirror's centre is at x 76.56 um, row 0.500, and every mirror group has its centroid there.
Their mean squared distances from it along the rows are printed as follows.

| Group | Fingers | Mean squared distance along x (um²) |
|---|---|---|
| M1 | 16 | 1883.1 |
| M2 | 16 | 1883.1 |
| M3 | 18 | 1567.1 |
| M5 | 2 | 7.6 |

The script also prints figures of its own layout. They are measurements, and signoff's DRC
judges the rules. From `make layout` on 2026-12-26:

| Figure | Value |
|---|---|
| Largest distance from N+ outside a well to a substrate tie | 4.9 um |
| Least space beside a wide Metal1 line (over 0.3 um) | 0.24 um |
| Least space beside a wide Metal2 line (over 0.39 um) | 0.23 um |
| Least space beside a wide Metal3 line (over 0.39 um) | 0.50 um |
| Least space beside a wide Metal4 line (over 0.39 um) | 0.80 um |

## Sign-off

`signoff/mg_core.toml` runs DRC, LVS, C-only extraction and one row, `core_tc`: the tempco
bench (`benches/tempco.sp`) at 1.2 V in both ranges, on the extracted core with the schematics
of mg_amp, mg_bias and mg_start. Results of `signoff run signoff/mg_core.toml` inside `.ci/run`
on a clean clone, started 2026-12-26 21:50 UTC (commit 5aaffe7), verdict SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC | clean in the kit's main, maximal and extra decks |
| LVS | 344 devices and 8 ports match |
| Extraction | 2219 fF and 104 resistors of wiring |
| Layout fault (`tests/faults/q2_emitter_open.patch`) | caught by LVS |

| core_tc (limit 60 ppm/C) | tt | slow | fast |
|---|---|---|---|
| RSEL 0 | 15.25 | 53.03 | 51.91 |
| RSEL 1 | 15.27 | 52.88 | 52.05 |

Magic's extraction writes the npn13G2 without `selft`, so the kit's self-heating network comes
back in every extracted unit, the 64 dummies included, while the schematic sets `selft=0`. The
dummies carry no current, and there the thermal node stalls the solver. The whole reference on
Magic's netlist failed the tempco bench at slow, 1.08 V, RSEL 1: at -35 C ngspice reported "The
temperature limiting function received NaN", a singular matrix at dummy npn units and "Transient
op failed, timestep too small" (`signoff sim` on a scratch copy of `signoff/meegap.toml` with
the drawn core, 2026-12-25). An earlier run of the same bench on a slightly different drawing
had converged, so convergence with self-heating can't be relied on. `make pex` therefore
writes `build/extracted/mg_core_selft0.spice`, Magic's netlist with `selft=0` added to every
npn13G2 line, and `signoff/mg_core.toml` names it with `extracted`. The same netlist leaves
out the 64 dummy npn13G2, whose four terminals all sit on VSS: they carry nothing, and leaving
them out saves CI time. signoff checks that this netlist matches the schematic and holds at
least half of Magic's capacitance.

With that netlist the whole reference converges at slow on the drawn core (the other blocks as
schematics; scratch copy of `signoff/meegap.toml`, `signoff sim ... --corner slow`,
2026-12-25):

| Bench at slow | Points | Worst |
|---|---|---|
| tempco (1.08 and 1.32 V, both ranges) | 4 | 37.82 ppm/C |
| startup (-40 and 125 C, 1.08 and 1.32 V, both ranges) | 8 | settles in 27.19 us, degenerate 0 |

LVS refuses the kit's `cparasitic` wire loads in the schematic, so `spice/mg_core.spice` holds
devices only. The core's own wiring comes from extraction, and `meegap_open` keeps only the
route from the amplifier to the core (the earlier estimates of 200/150/150 fF less the
extracted wiring of PB, VA and VB). Schematic runs therefore carry no load for the core's
own wiring.
