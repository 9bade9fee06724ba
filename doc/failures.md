# Design failures met, with cause and fix

Each entry names the run that showed it. Runs are `signoff sim` at one corner unless said
otherwise; "behavioural amplifier" means a scratch stand-in for mg_amp (Gm 15 uS, 63 dB) used
while the transistor amplifier was being designed.

## mg_core

1. **Cascode gate from an nfet follower latched the mirror.** The first fix for the second
   review's case 1 set the cascodes' gate VGC = VTOP - VGS(nfet follower). Ideal-amplifier core,
   tt, 1.2 V: VTOP = 1.178 V, D1 = 1.184 V, M1 and M3 both in triode. Cause: V(D1) - VTOP =
   VSG(pfet) - VGS(nfet) came out positive, and with D1 above VTOP a second state exists in which
   M3 in triode carries more than M1. Fix: VGC from a pfet MR of the cascodes' own finger, so
   V(D1) - VTOP = 0 by matching rather than by two device types.
2. **Body effect moved VGC with VDD.** With MR, MC1 and MC2 in the VDD well, PSRR at tt was
   35 dB (behavioural amplifier): VGC fell 27 mV for +0.2 V of VDD and MN7's sink current with
   it. Fix: MR, MC1, MC2 and MC5 each in a well tied to its source. PSRR at tt, 27 C, 1.08 V
   went to 47 dB.
3. **Cascodes at a lower current density than MR cost PSRR hot.** D1 was set 13-30 mV below VTOP
   (MR at 1.25-1.5x the cascodes' density) to keep away from the state of entry 1. At slow and
   fast, 125 C, 1.08 V the PSRR was 43.4-45.7 dB: a pfet_lv at VSD 0.26 V has gds/I of 4-6 %/V
   hot whatever its L (gds/I measured 0.042-0.063 /V for w/l 20/2 to 80/8), so every 10 mV of
   VSD difference costs about 0.2 %/V. Runs started with VTOP, D1 and D2 at 1.0-1.075 V
   (transient from .ic, slow and fast) returned to the regulating point even with D1 set above
   VTOP, so MR now runs at the cascodes' own density: PSRR 52-56 dB at every corner
   (behavioural amplifier).
4. **MR's current at I/2 made the subtraction dominate the tempco.** Running MR at I/2 for better
   matching (M3 = 12 units, 4 returned through MN6/MN7) gave 102 ppm/C at tt and 182 ppm/C at
   fast: every 1% error of the nfet copy moved VTOP by 0.5%. Fix: back to I/8, with MR's finger
   made 4/2 um for matching instead.
5. **The MN6/MN7 copy in weak inversion was 20% off at fast, 125 C.** MN6's VDS (its VGS,
   0.14 V) and MN7's (VGC, 0.53 V) differed too much. Fix: narrow, long devices in strong
   inversion (0.5/8 um); the copy is within 0.2-4% over the corners at 125 C.
6. **The cascodes had a zero state of their own.** With MC5 cascoding M5 from VGC, the start-up
   run at tt, -40 C ended with PB at 0 V, VTOP at VDD and VA = VB = 0 (degenerate = 1): VGC
   followed VTOP up, MC1, MC2 and MC5 carried nothing, and MN7 sank nothing. Fix: M5b, a narrow
   uncascoded pfet that feeds MN6 about 5% of MR's current; with PB low it pulls VGC down.
   Start-up then settled at every corner (behavioural amplifier).
7. **R2/R1 centring.** With R2/R1 = 7.77 the slow corner rose 12.9 mV over -40..125 C and the
   fast one 1.9 mV (98 and 13 ppm/C, behavioural amplifier): the slope was not centred between
   the corners (design review, F6). Fix: R2/R1 = 7.47 (tt -1.6, slow +5.6, fast -6.2 mV).

## mg_start

8. **MSB leaked 12 nA into PB at fast, 125 C (design review, F9).** An LV nfet of 0.3/2 um with
   S at 2 mV; it put 0.63 mV between VA and VB. Fix: MSB is a thick-oxide nfet (sg13_hv_nmos,
   1/2 um): 3.6 pA at fast, 125 C, 0.9 V, and still 1.8 uA at slow, -40 C, VGS 1.08 V.
9. **Mirror units of W/L 5 put PB too near VDD hot.** With units of W/L 5 the
   mirror's VSG was 0.21-0.27 V at 125 C, so PB sat within that of VDD; the amplifier's output
   cascode left saturation and VA - VB went to -0.5..-1.8 mV hot (signoff sim, tempco bench).
   Fix: longer units (W/L 0.2, then 0.33: entry 10), VSG 0.38-0.55 V over the corners.
10. **Mirror units of W/L 0.2 left M3 at the edge of saturation hot.** 3/15 um units: at tt,
   125 C, 1.08 V, M3 had VSD 0.281 V against VDsat 0.271 V and gds/I 0.29 /V (PSP operating
   point), and D1 sat 1.67 mV below VTOP, so M3's gds/I differed from M1's by 0.007 /V: PSRR
   40.3 dB there, 36.2 dB at slow, 125 C (Newton's operating point from the power-on state,
   as `meegap.poweron` now runs it; the earlier bench figures were wrong, entry 14). Fix: units
   of 3/9 um (W/L 0.33, gds/I 0.12 /V hot) and M5b cut to 0.15/80 um, so that MR's current is
   I/8 within 0.6% (at 5% of a unit it ran MR 2.5% high). PSRR at tt 52.0-66.9 dB over the 12
   points of the row (signoff sim psrr --corner tt); scratch runs of the same netlist gave
   56.0 dB at slow, 125 C, 1.08 V and 65.2 dB at fast, 125 C, 1.32 V.

## Benches and the simulator

11. **ngspice's default transient operating point ended unsettled.** A failed Newton operating
   point silently becomes a transient one, by default 10 us of 100 ns steps; at tt, -40 C it
   ended with VREF at 0.8567 V against 0.7941 V settled (10 pF still charging). Fix: every deck
   sets `optran 0 0 0 200n 200u 0`; VREF is then the same for 100 us to 1 ms at all 36
   corner, supply, range and temperature points tried. The tempco, line, psrr and loop benches
   later moved to 100 us to keep CI under 25 minutes; tempco and line at slow gave the same
   tempco to 0.001 ppm/C and line within 0.0001 %/V (`signoff sim signoff/meegap.toml tempco line --corner slow`,
   2026-12-25).
12. **A `dc temp` sweep left the npn13G2 partly at its first temperature.** Without HSPICE
   compatibility mode (signoff's start-up file sets none), a diode-connected npn13G2 swept
   -40..125 C was 0.5 mV off at 125 C against an operating point run at 125 C, and the whole
   reference went to a wrong VREF. Fix: the tempco deck runs one operating point a temperature
   (`option temp`).
13. **The startup deck's operating point came out at VREF = 0 V.** With VDD written as
   PWL(0 0 10u vdd), the power-on operating point gave VREF = 0 V at all 8 points at tt. Fix:
   the PWL is flat at the supply for the .op and is altered to the ramp before the transient.
14. **Small-signal figures after a transient operating point were wrong.** After the power-on
   transient the npn13G2 instances keep small-signal terms of the last time step: VREF/VDD at
   1 mHz (tt, 1.08 V, 27 C, RSEL 1) was 7.9e-3 with 100 ns steps, 2.0e-3 with 500 ns, 1.1e-3
   with 100 us, against a DC slope of about 1e-3; an isolated diode moved 12070 to 12062 ohm.
   PSRR read 30-50 dB and the loop figures were off. Fix: `meegap.poweron` runs psrr and loop
   twice: the power-on state, then the deck by Newton's method from a .nodeset of every node of
   it (its .op within 50 uV of the power-on state, else the run fails); where Newton does not
   converge (slow, 125 C) a transient op of 100 us steps from the same state, or of 30 or
   10 us steps where that one stops on 'timestep too small' (slow, 125 C, 1.08 V: 30 us);
   against Newton's PSRR at tt, 125 C, 1.08 V: -0.013, -0.031 and -0.505 dB. ngspice's own fallback (gmin and source stepping, then 100 ns
   steps) ran for over 6 minutes without an end at slow, 125 C, 1.32 V, RSEL 0 in the first
   full signoff run, so it is switched off there (`optran 1 0 0 100u 10m 0`).
15. **The line bench's `dc` sweep fell back to transient operating points.** At tt, -40 C,
   RSEL 1, Newton's method failed at six points of the 1.08..1.32 V sweep even from the previous
   point, and the fallback is the unsettled default of entry 11. Fix: one power-on operating
   point a supply, 20 mV apart (tt: 0.008-0.072 %/V, as the Newton sweep gave where it ran).

## mg_amp

16. **Design faults met on the amplifier's own bench while it was drawn up** (`amp` bench; the
   figures of those runs were not kept, so only cause and fix are written here): lv fingers
   wider than 5 um did not scale with width in the kit's models, so wide devices use ng; the
   nMOS mirrors from IBN moved by tens of per cent per volt (DIBL in weak inversion), so they are
   cascoded and MB0 has a cascode diode; the top current sources ran out of headroom hot, so
   they are fixed sources; the diode-side cascode went into triode; the offset moved with the
   common mode; the sinks were starved at low common mode, so MPC feeds their diode while the
   pMOS pair is on; the switch's diode MSD put MSW in triode until it was made W/L 3.2.

## mg_bias and mg_start at the crossing corners

17. **The start-up node S sat at 43 mV in regulation when cold.** Bias bench, slow_mos, -40 C,
   1.32 V (`make corners CORNER=slow_mos`, 2026-12-25). The whole reference then ended its
   start-up with S at 41 mV, close to the 50 mV limit of the degenerate verdict. Cause: BUP
   (0.29-0.31 V) was too low to turn MSC on hard when cold. Fix: MB4 in `mg_bias` from 0.5/8 um
   to 0.5/32 um, which keeps BUP at 0.31 V or more. S is now at most 5.9 mV.
18. **A wider MSC stopped the reference starting when hot.** The first attempt at entry 17
   (MSC 16/0.5 um, MB4 at 16 um) left 16 of 20 start-up runs at 125 C in a state that did not
   regulate. Cause: MSC's own leakage beat MSA, so S never rose. Fix: MSC kept at 4/0.5 um and
   only MB4 changed.
19. **A start-up fault came out as an error, not a failure.** With MSC's gate on VSS
   (`tests/faults/msc_gate_vss.patch`) the power-on `.op` does not regulate either, and post
   refused to judge the run, which signoff counts as a crash. Fix: `post startup` reports
   degenerate = 1 with the reason in that case (case `tests/cases/startup_held`).

## The drawn core

20. **LVS refused the core's wire loads.** The `cparasitic` instances moved into `mg_core.spice`
   failed LVS as ideal elements that can't be drawn. Fix: the schematic holds devices only, and
   `meegap_open` keeps the route loads (PB 60 fF, VA 80 fF, VB 110 fF). The limit of the tool is
   listed in `signoff/pending`.
21. **Via1 pads too short on the turned mirror units.** DRC V1.c1 at 54 places (0.035 um of
   Metal1 beside the via). Fix: pads lengthened to 0.6 um along the strip.
22. **Tie-ring corners short of the sides.** DRC M1.b at 4 places: the corner straps ended
   0.02 um before the side strips. Fix: straps lengthened.
23. **Self-heating on the extracted dummy npn stalled tempco.** Extracted core, slow, 1.08 V,
   RSEL 1: "temperature limiting function received NaN" at -35 C on dummy npn units, then
   "Transient op failed, timestep too small". Cause: Magic writes the npn13G2 without `selft`,
   so the kit's self-heating network returns on units that carry no current. Fix: `make pex`
   writes `build/extracted/mg_core_selft0.spice` with `selft=0` on every npn13G2, and both
   configurations name it. The failing point then gave 36.76 ppm/C.
24. **The first floorplan left half the cell empty.** One rhigh row and an unturned mirror row
   gave 74,635 um². Fix: two rhigh rows and mirror units turned by 90 degrees, 45,032 um².
25. **Power-on operating points of 100 us steps failed slowly on the extracted core.** In the
   psrr and loop benches at 27 C and 125 C, Newton's method from the power-on `.nodeset` failed
   with NaN in the node voltages, and the transient op of 100 us steps then stopped on "timestep
   too small" only after 2-4 minutes (`.ci/run`, 2026-12-25, commit 97d773e). Fix: the coarse op
   starts at 30 us steps and is retried alone after a failed Newton, which takes about 5 s
   (`meegap/poweron.py`).
26. **The model's offset term missed the loop's own by about 38 uV.** The first model bench took
   the amplifier's offset with its output unloaded: +4 to +42 uV, while the whole reference held
   VB - VA at -30 to -3 uV at tt. The model then read 0.25-0.41 mV high (`signoff sim
   signoff/meegap.toml model --corner tt --at rsel=1`, 2026-12-25). Cause: the mirror's gate
   current, about 0.3 nA, flows out of PB, and the amplifier holds PB with some 20 uA/V only.
   Fix: the amplifier deck loads its output with the mirror deck's gate current at PB. The mean
   error fell to 0.04-0.15 mV.
27. **The amplifier deck's operating point failed at slow.** With INP - INN = PB - OUT (a gain of
   one around the amplifier) Newton's method and every stepping failed, and the transient op
   stopped on "timestep too small". Fix: a gain of 0.01 in that feedback. OUT lands within a
   few mV of PB, which moves the offset by about 1 uV.
28. **The core's groups settled on a second solution partway through a temperature loop.** With
   one ngspice run stepping `option temp` through -40..125 C and a sweep at each temperature,
   delta VBE fell from 50.9 to 42.4 mV between 5 C and 20 C at slow (tt from 35 C), with Q2
   sourcing current into R1, and the model missed by 47-63 mV. Runs of three temperatures, and
   each temperature on its own, gave the right solution. Cause: each sweep starts from the state
   of the last one, and the npn13G2 groups have a second, unphysical solution. Fix: the branches
   are fed a swept current rather than a swept voltage, and each temperature of the block decks
   is its own ngspice run. All six points of the model row then met, worst 0.446 mV.
29. **The dense sweep at slow stopped on "timestep too small".** `make model CORNER=slow` ran
   -40..125 C in 1 C steps as one ngspice run a range, and a power-on op failed partway (the same
   op ran alone). Fix: the whole reference runs in runs of 42 temperatures, and a run that fails
   is redone point by point, with 100 ns steps where 200 ns fail. At slow (2026-12-25, commit
   f6bba2e) most runs of 42 failed somewhere and two points needed 100 ns steps; tt and fast
   needed none.
30. **PSRR misses at the fast_mos crossing corner, hot and at 1.08 V.** 44.15 dB at 1 kHz (RSEL 0,
   125 C), against 45, in `signoff sim char/corners.toml psrr --corner fast_mos` on the
   schematics (2026-12-26); the RSEL 1 point ran over 300 s. Cause: the bcs sheet and the wcs
   npn raise VTOP to 0.815 V, so the mirror keeps 0.265 V across M1-M3 at 1.08 V, in the fast
   MOS corner and hot. Not fixed yet: listed in `signoff/pending` as crossing-psrr.

## Run time of the power-on benches

31. **Failed power-on passes of the loop bench were paid three times over.** Loop bench at slow,
   125 C, 1.32 V on the schematics (`signoff sim signoff/meegap.toml loop --corner slow
   --schematic --at temp=125 --at vdd=1.32 --at rsel=0,1`, 2026-12-26, commit bc506f3): RSEL 0
   took 124 s and RSEL 1 took 66 s. Newton's method from the power-on `.nodeset` stopped at its
   100 iterations with every node still at its power-on value to six digits (1000 iterations or
   far looser tolerances did no better), and the 30 us transient op after it stopped on "timestep
   too small" after about 35,700 iterations, or 20 s. The deck's op and both of its ac runs find
   their own operating point, so each failed pass cost three of these. At RSEL 0 the pass with
   Newton took 61 s and the 30 us pass 57 s before the 10 us pass gave the figures in 3 s. At
   RSEL 1 the first pass took 60 s and the 30 us pass then passed in 3 s. Fix: the psrr and loop
   decks `set strict_errorhandling`, so ngspice ends the run at its first failed op and
   `meegap.poweron` goes on to its next pass. The two points now take 40 s and 23 s and print the
   same figures (pm_deg 75.2839 and 75.2497), and so do all 24 psrr and loop points at tt and the
   point of entry 32. At RSEL 0 the two failing 30 us ops still take 35 s of the 40.
32. **The PSRR point of entry 30 at RSEL 1 ran for half an hour.** Same command as entry 30 with
   `--at temp=125 --at vdd=1.08 --at rsel=1` (2026-12-26). On the circuit before bc506f3 (commit
   fc30b9d) Newton's method again ended at its 100 iterations on the power-on state, and the 30 us
   transient op that followed from Newton's last state lost its way (singular matrices, R1 units
   past the resistor model's vmax) and stopped on "timestep too small" only after about
   14.5 minutes. The op and the ac run each paid this, so the first pass took 29 minutes. The
   30 us op from the `.nodeset` alone then settled in 1.3 s and gave 41.60 dB at 1 kHz, below the
   45 dB of the row. Entry 31's fix halves such a run. With the wider mirror of bc506f3 the point
   takes 6 s. Newton still fails, the 30 us op after it settles in 2 s in each analysis, and PSRR
   is 67.77 dB at 1 kHz. Note that a fallback's figures depend on where its transient op starts.
   The 30 us op from the `.nodeset` alone gives 68.05 dB at 1 kHz and 90.96 dB at DC at this
   point, against 67.77 dB and 79.54 dB after Newton.

## Headroom at the crossings

33. **A mirror wide enough for 80 mV of headroom pushed PB out of the amplifier's range.** Scratch
   operating points of the schematics over the five corners of `char/corners.toml` (2026-12-26):
   mirror units of two 4/6 um fingers (W/L 1.33) left 88 mV of VSD - VDsat on M1-M3 at 1.08 V
   everywhere, but put PB within 0.272 V of VDD at fast, 125 C, 1.32 V, where the amplifier of
   the time gave 41 dB. Widening its top (MT1/MT2 16/8 um, MC1/MC2 40/2 um) raised that to
   54-58 dB, and no top tried passed 60 dB above VDD - 0.29 V, because at 125 C MT2 and MC2 each
   need about 4 VT to leave triode. Fix: fingers of 4/8.7 um (W/L 0.92 a unit), PB no higher than
   VDD - 0.2965 V, under the VDD - 0.295 V where the new top gives 60.1 dB (4/8.5 um fingers put
   PB at VDD - 0.2949 V, 0.1 mV too high). The headroom is then 74.6 mV at slow, 125 C, 1.08 V,
   80 mV or more elsewhere: listed in `signoff/pending`.
34. **A self-cascoded copy with the strong device at the bottom did nothing.** Copy bench of
   MN6/MN7 alone (scratch deck, ff, 125 C, 0.55 uA): with a 1/4 um bottom under a 1/12 um top the
   copy still rose 3.5% as MN7's drain went from 0.4 to 0.8 V, against 3.8% for the plain 1/16 um
   pair. The kit's nfet_lv has gds/I near 0.1 /V at any length, and a weak top leaves the bottom in
   triode. Fix: a long, weak bottom (0.5/20 um) under a wide top (8/2 um): 0.3% from 0.5 to 0.8 V.
35. **The amplifier's offset row read a fixed output level, not the loop's.** `make amp` with OUT
   held at VDD - 0.40 V: -74 uV at fast, 125 C, -36 uV at tt, 125 C, against the row's 30 uV. With
   the wider top, MT1's gate (the balanced output) follows the core's mirror gates, which move
   0.2 V over the box, so a fixed OUT measured the gain's shortfall. Fix: the bench holds OUT at
   the gate of a core mirror unit fed a PTAT stand-in of the unit current (-18 to +6 uV over the
   box at tt, slow and fast).
36. **Aiming the servo at that gate broke the Gm sweep.** The same bench at tt and slow, -40 C,
   1.08 V: "Transient op failed, timestep too small" on the dc sweep with OUT shorted to
   VDD - 0.40 V, since the servo then pushed the input to drive a shorted output elsewhere. Fix:
   the servo aims at the short's voltage during the sweep.
37. **Fixing MR's copy raised the tempco at slow.** `signoff sim signoff/meegap.toml tempco
   --corner slow --schematic`, 1.08 V, RSEL 1: 48.6 ppm/C against 36.8 before (commit fc30b9d,
   same command), VREF rising 6.4 mV over the range against 4.9 mV. MR's old copy grew 1% denser
   from -40 to 125 C at slow, which took about 0.1% of the string's current hot, and the new copy
   drifts 0.6% the other way. This is no fault of the copy. The slope at the slow and fast corners
   is the spread of VBE over the passive and npn corners, which the table of swapped corners in
   `doc/characterisation.md` shows, and the old copy happened to lean against it at slow.
38. **A strong MSG stopped the power-on operating point at slow_mos.** `make corners
   CORNER=slow_mos` (2026-12-26): the power-on transient of the tempco, line, psrr and headroom
   decks failed with "timestep too small" at Q1 at -40 C, 1.32 V, RSEL 1, and the loop's settled
   operating point failed at 125 C, 1.32 V in all three of its passes. With MSG at 1/2 um the
   cascodes' gate was pulled hard to VSS while the core was still coming up. A 10 us supply ramp
   in the power-on transient moved the failure to 125 C instead. Fix: MSG at 0.3/20 um, enough to
   pull VGC off its zero state, and a fourth settled pass of 3 us steps in `meegap.poweron`. Every
   point of that run then converged.
39. **A transient op straight after a failed Newton wandered for a quarter of an hour.** `make
   corners CORNER=slow` (2026-12-26): the psrr point at 125 C, 1.32 V, RSEL 0 ran for 13 minutes
   in its first settled pass, with R1 units past the resistor model's vmax, before it was stopped
   by hand. The pass was Newton from the `.nodeset`, then at once a 30 us transient op, which
   started from Newton's last iterate. The same deck with gmin and source stepping between them
   (`optran 1 1 1 30u 5m 0`) ended in 9 s: the stepping failed there, and the transient op after
   it settled. Fix: that pass order in `meegap.poweron`. The psrr and loop points at slow, 125 C,
   1.32 V then took 19 s for four on the schematics, and the eight at slow, 125 C on the extracted
   core 25 s, every one from a DC operating point (`op_step_us` 0).
40. **The power-on transient stopped at Q1 at single points.** `make corners` at slow and fast_mos
   (2026-12-26): the tempco deck at slow, 1.32 V, RSEL 1 and at fast_mos, 1.08 V, RSEL 1, and the
   line deck at fast_mos, -40 C, RSEL 1, failed one power-on op with "timestep too small",
   ngspice naming Q1's VBIC instance. The mirror, now about three times as wide, drives the core
   hard in the first microseconds after the supplies step from 0 V. The tempco deck at slow,
   1.32 V, RSEL 1 on its own passed all 34 ops with steps of 100 ns or 150 ns, took 73 s against
   68 s, and failed 6 of them with the supplies ramped over 1 us or 10 us instead. Fix: the
   power-on transient of every deck and of `meegap.poweron` at 100 ns steps.
41. **One accuracy sample's transient stopped at an npn of the extracted core.** `.ci/run` on a
   clean clone, 2026-12-26, commit ff9461c: the accuracy row at slow, RSEL 0, sample 18 stopped
   at 23.7 us with "timestep too small" at one Q2 unit, so the row had no value and signoff ended
   FAIL. The same deck at 0.1 us steps settled (VREF 0.60306 V, flat within 2 nV over the last
   20 us). Fix: `meegap.accuracy` runs a deck that stops on "timestep too small" once more at
   0.1 us steps.
## One regulating state from every start

42. **A mismatch sample powered up into a second live state.** CI's accuracy runs at slow, -40 C,
   1.0 V and a draw at slow_mos, -40 C, 1.08 V on the extracted core: VREF flat at 0.804-0.807 V
   in the 0.6 V range for up to 200 us, VDD - VTOP 6-8 mV, PB falling towards 0 V, VB - VA -6 to
   -29 mV. The mirror sat in triode and the cascodes set the current, and with MR and MC5 of one
   width at one VSG, MN7 sank what MR sourced, so nothing moved VGC. Without mismatch the state
   let go, so a forced start with MR's threshold 4 mV nearer zero stands in for the sample. On the
   schematics 8 of 32 power-ups at slow_mos, -40 C settled after 50 us or not at all. Fix: MC5
   1.25 times MR's width (below); 64 of 64 power-ups at slow_mos, -40 C, 1.0 and 1.08 V then
   settled within 24 us on the schematics (`signoff sim` of the startup bench with `--samples 16`
   on a scratch configuration holding the slow_mos corner, 2026-12-26).
43. **A pull-down on VGC keyed on VGC - PB only moved the state.** A pfet from VGC to VSS, gate on
   PB, its well on VGC (1/1, 4/0.5, 10/0.5 and 10/0.13 um), in the forced start at slow_mos,
   -40 C, 1.08 V, RSEL 0 (schematic, with the one-finger MC5): VREF stayed at 0.804 V through
   150 us with PB at 0.32-0.34 V and VGC at 0.636 V in every size. The amplifier found the PB at
   which the pull matched MR's excess and went on regulating through the cascodes, since a lower
   PB now also raised the cascodes' current. Any pull that the amplifier can set through PB
   does the same. Fix: the MR-MC5 loop itself given a gain above one in triode (entry 44).
44. **Twice MR's width in MC5 cost 8 dB of PSRR hot.** With MC5 as two 4/2 um fingers every forced
   start and all 32 mismatch power-ups at slow_mos regulated, but PSRR at tt, 125 C, 1.08 V,
   RSEL 1 fell from 63.5 to 55.7 dB (schematic): in regulation D5 sat nVT ln 2 (up to 30 mV hot)
   under VTOP, and M5, further from triode than M3, no longer followed VDD as M3's units do. Fix:
   one 5/2 um finger, 1.25 times MR. D5 then sits 6-10 mV under VTOP, the hot PSRR at 1.08 V
   moves by -5 to +2 dB over the five corners, and the forced start leaves the state within
   30 us at -40 C. A 4.5 um finger kept more PSRR but took up to 54 us at slow_mos, 1.0 V.
45. **The model bench lost MN6's and MN7's bottoms.** `make corners` at tt and slow, 2026-12-26:
   "the mirror at -40 C: no rising zero crossing in a sweep from 0.28 to 0.88" in both ranges,
   once the bottoms became series pairs (XMN6a, XMN6b). The model picks the core's mirror group
   by instance name and still asked for XMN6 and XMN7, so the copy's bottoms were missing from
   its mirror deck. Fix: the group takes XMN6a/b and XMN7a/b; the test of the groups lists them.
46. **The forced start's operating point fell back to a transient op that ignored the initial
   conditions.** `signoff sim` of the `cascode_state` bench at slow, -40 C, 1.08 V, RSEL 0:
   Newton, gmin and source stepping failed within 100 iterations, and ngspice's transient op then
   started the run in regulation (VTOP 0.85 V against the 1.07 V asked); with `optran` in the deck
   every corner started so. Fix: 1000 iterations and a 1 TOhm shunt on every node (`rshunt`), and
   the bench fails unless the run's first point holds VTOP and VGC at their initial conditions.
47. **A stronger VBF pull stopped the power-on transient at single points.** With MSF as two
   0.15/10 um nfets, `make corners CORNER=fast` (2026-12-26): the tempco deck at 1.32 V, RSEL 0
   failed its power-on op at -30 C with "timestep too small" at Q1, and on the extracted core
   (`signoff sim signoff/meegap.toml tempco --corner fast`) at 1.32 V, RSEL 1 at -40 C. The same
   op converged without MSF, or at 50 or 200 ns steps, so it was the stiffer first microseconds
   and not the step. Fix: MSF as three 0.15/10 um in series. The tempco and line decks then
   converged at every point at tt, slow and fast on the extracted core and at the five corners on
   the schematics, and PB starts to move 0.5 us later than with two.
48. **CI came within 25 s of its 30 minutes.** `.ci/run` on a clean clone with an empty HOME,
   2026-12-26 15:43 UTC, commit d2ffdd6: green, but 1775 s, of which signoff/meegap.toml took
   1750 s (spec 1470 s, faults 280 s) beside signoff/mg_core.toml's 403 s. The rows added here
   cost little (the regulates rows share the accuracy runs, the cascode-held state is six short
   runs); the time goes into the power-on transients, 34 of them in each tempco run (about 300 s a
   run on the extracted core), and into the accuracy runs (160 of about 24 s). Fix: the power-on
   transient of 60 us in place of 100 us, which moved VREF by at most 4.7 uV (tempco and line
   decks at fast and tt, -40 C, 1.32 V, and slow, 1.08 V, extracted core) and cut a tempco run by
   28%, and the accuracy transient of 80 us in place of 100 us, the least that its 50 us of
   settling and 20 us of flatness need (sample 1 at slow, RSEL 0 moved from 0.741084% to
   0.741081%). PSRR, phase margin and the model row at tt and fast came out as in CI to the last
   printed digit. That CI run took 1715 s, only 60 s less, so the startup bench got the same
   60 us power-on point and a transient of 50 ns steps in place of 20 ns (the step scales with the
   run's length): 25% less time a run, settling within 0.32 us and the peak within 0.6 mV of the
   20 ns runs at slow and fast, -40 and 125 C, RSEL 1.
49. **CI took 1859 s on a clean clone.** `.ci/run` with an empty HOME, 2026-12-26 18:08 UTC,
   commit bc68bf5: green, but the spec stage of `signoff/meegap.toml` alone took 1514 s. The
   circuit had not changed since the 1564 s run, and run for run the tempco decks took 317-357 s
   at tt and slow on the extracted core. Each of their 34 power-on transients costs about 10 s
   loaded: 600 steps of 100 ns on a matrix in which the 81 npn13G2 units bring about eight
   internal nodes each. Every one of the 160 accuracy samples also ran the same typical transient
   again (13 s of its 25 s). Fix: KLU as the linear solver in every configuration, the power-on
   transient in 1 us steps, and the typical run made once for all samples of one netlist and
   range (the first sample runs it, the others read its VREF). On the tempco deck at slow,
   1.08 V, RSEL 0 and 1.32 V, RSEL 1 (extracted core, run alone) VREF moved by at most 0.91 uV
   and a run took 98 s against 161 s. At both points the 1 us steps ran through, where 200 ns
   steps had once stopped at Q1 on the schematics (entry 40). At tt the startup, line, PSRR and
   loop benches gave CI's figures within 1e-4, but line regulation, which moved by up to 4%
   (0.0108 against 0.0112 %/V, under 1 uV of VREF).
50. **KLU stopped the amplifier's own bench and moved the model's amplifier deck.** `.ci/run` on a
   clean clone, 2026-12-26 18:58 UTC, commit 540e090 (909 s): the amp bench stopped on "timestep
   too small" in its transient op at 6 of 18 points, and the model bench's amplifier deck ended
   330 mV off the loop's PB at slow, RSEL 0. Neither deck holds the core's npn13G2, so KLU gains
   nothing there. Fix: both decks name the sparse solver (`.option sparse`) after the header. The
   amp bench at tt, slow and fast and the model bench at tt, slow and fast, RSEL 0, then met every
   row.
51. **With Q3 at three units and MB3 copying MB1 one to one, S held the start-up at fast, hot.**
   The 25:200 array with Q3 as three units and MB1, MB3 two units each (schematics, R1 of 3.2
   units): at fast, 125 C, 1.08 V, RSEL 1 the startup bench settled at 56.3 us and ended
   degenerate, and the tempco bench's 60 us power-on op there ended while VREF was still rising
   (0.781 V against 0.791 V at 1.32 V; 133 ppm/C). S rose to only 0.09 V by the end of the ramp
   and 0.43 V at 40 us, against 0.33 V and 0.52 V at 10 and 15 us with the 9:72 core. Cause: before
   the core conducts, BUP rests on the leakage that MB1 copies from Q3, and three units leak three
   times as much, so MSC fought MSA for S. In regulation each unit now carries I/25, so the margin
   between the two states of BUP shrinks with the array whatever Q3's size. Fix: MB3 at half of
   MB1 (MB1 two units, MB3 one). The startup then settled in 26.6 us there, the start-up node stayed
   within 6.9 mV with bias flowing (bias bench, fast, 1.32 V), and BUP's lowest point over
   temperature at slow_mos is 0.3795 V.
52. **The R1 fault left VREF in its band.** With R1 as three units and nine parallel pairs, one
   pair left out moves R2/R1 from 7.91 to 7.85 and VREF by about 3 mV, inside the vref rows'
   0.795-0.805 V. Fix: the fault is aimed at the tempco row, which it fails at fast (64.7 ppm/C at
   1.08 V and 64.5 ppm/C at 1.32 V, RSEL 1, schematics, against 52.4 and 52.1 without it).
53. **KLU stopped the PSRR and loop benches on the schematics.** `make corners` at slow_mos and
   fast_mos, 2026-12-26 (working tree on commit 2241764): every point of the psrr and loop
   benches failed, as the op from the power-on nodesets ended in "doAnalyses: out of memory"
   with KLU, on a machine with 21 GB free; with the sparse solver the same deck ran. On the
   extracted core in CI the same benches had passed with KLU. Fix: that deck names the sparse
   solver after the header, and only the power-on transient before it uses KLU.
54. **The power-on transient stopped at fast, -40 C, 1.32 V, RSEL 1 on the 25:200 core.**
   `.ci/run` on a clean clone, 2026-12-26 21:24 UTC, commit 0ac4566: with KLU and 1 us steps the
   first power-on op of the tempco, line, psrr and startup benches at that point stopped on
   "timestep too small" after singular-matrix warnings at an rhigh unit's internal node, so the
   rows there had no value and signoff ended FAIL. The same tempco deck ran all 34 ops with the
   sparse solver at 1 us (209 s), with KLU at 500 ns (166 s) and at 100 ns (258 s), the four runs
   side by side. Fix: the power-on transient at 500 ns steps, with KLU.
55. **The start-up fault lost its catch at one point.** `.ci/run` on a clean clone, 2026-12-26
   21:50 UTC, commit 5aaffe7: with MSC's gate on VSS the degenerate row was 1 at 23 of its 24
   points, but at slow, -40 C, 1.32 V, RSEL 0 the startup bench's transient on the patched copy
   stopped at 10.4 us on "timestep too small" at an npn13G2 unit, so signoff judged the row an
   error and counted no catch, and CI failed. The product's own run of that point met the row.
   Not fixed: the startup bench is a plain deck with no retry at finer steps. The fault is listed
   in `signoff/pending` until it is.
56. **Two KLayout runs that started together broke each other.** `.ci/run` on a clean clone,
   2026-12-27 05:20 UTC, commit f6c06f7: the R1 fault's build (`make -B`, which draws the core
   again) stopped on "FileNotFoundError: /tmp/bondpad_code_pre.py", so signoff counted no catch
   and CI failed. The kit's PCell library writes each preprocessed PCell module into the temp
   folder under a fixed name and deletes it after loading; a second KLayout loading the library
   at that moment loses the file. Six KLayout starts side by side, three times: 3 of 18 failed
   with the shared /tmp, none with a temp folder each. Fix: every run of the layout script in the
   Makefile, and each `signoff run` of `make signoff`, gets a temp folder of its own.
