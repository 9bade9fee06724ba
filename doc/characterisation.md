# Characterisation runs

These runs go beyond CI. They take the blocks to the crossings of the corners, the start-up to
other supply ramps, and the mismatch samples through tempco and line regulation. They were made
with `signoff sim`, and the fault check with `signoff run --only faults`, so none of them is a
sign-off. Each section gives the command, the date, the commit and the result, misses included.
The corner, headroom and swapped-corner runs are of the circuit with the wider mirror (commit
ff9461c). The sections from "Start-up ramps" on ran on the circuit before it (commit 3b27e65
and the working tree of that day) and are kept as that circuit's record until they are run
again.

## Corners

`char/corners.toml` holds five corners. Three are the locked ones. The other two cross the MOS
corner against the passives and the npn:

| Corner | MOS | res | cap | hbt | VDD (V) | Temp (C) |
|---|---|---|---|---|---|---|
| tt | tt | typ | typ | typ | 1.2 | 27 |
| slow | ss | bcs | wcs | wcs | 1.08 | -40 |
| fast | ff | wcs | bcs | bcs | 1.32 | 125 |
| slow_mos | ss | wcs | bcs | bcs | 1.08 | -40 |
| fast_mos | ff | bcs | wcs | wcs | 1.32 | 125 |

Each row sweeps its own supply and temperature inside the corner, as the locked rows do, so
every corner covers 1.08 to 1.32 V and -40 to 125 C. `make corners CORNER=NAME` runs, on the
schematics, the amplifier's, the bias generator's and the start-up's own benches, `core_tc`
(the reference's tempco at 1.2 V), the whole reference's `tempco`, `line`, `psrr` and `loop`
benches, the model bench and the `headroom` bench.

Run: `make corners CORNER=NAME` for each of the five, two at a time, 2026-12-26 07:44-08:06 UTC,
commit ff9461c. Every row was met at every corner but one: the mirror's headroom at slow,
125 C, 1.08 V (74.6 mV against the 80 mV that the headroom bench asks for). `make` ended with
exit status 2 at slow and 0 at the other four. Worst values:

| Row | Limit | Unit | tt | slow | fast | slow_mos | fast_mos |
|---|---|---|---|---|---|---|---|
| Amplifier DC gain, OUT at a core mirror unit's gate | at least 60 | dB | 65.55 | 67.19 | 61.91 | 67.19 | 61.91 |
| Amplifier DC gain, OUT at VDD - 0.295 V | at least 60 | dB | 60.64 | 60.91 | 60.12 | 60.91 | 60.12 |
| Amplifier Gm over CM 0.05-0.8 V | at most 30 | % | 11.19 | 10.83 | 11.41 | 10.83 | 11.41 |
| Pair handover CM | at most 0.32 | V | 0.255 | 0.287 | 0.225 | 0.287 | 0.225 |
| Amplifier systematic offset | -30 .. 30 | uV | -17.2 | -16.7 | -19.4 | -16.7 | -19.4 |
| Start-up node S with bias flowing | at most 10 | mV | 3.66 | 2.70 | 4.54 | 5.93 | 2.41 |
| Bias generator's current at 27 C | at most 2.5 | uA | 1.14 | 1.50 | 0.91 | 0.91 | 1.51 |
| Start-up settling, 10 us ramp | at most 50 | us | 28.9 | 26.8 | 29.8 | 40.4 | 18.9 |
| Degenerate end state | at most 0 | count | 0 | 0 | 0 | 0 | 0 |
| Tempco at 1.2 V (core_tc) | at most 60 | ppm/C | 12.53 | 48.99 | 51.81 | 49.37 | 41.50 |
| Lowest VREF at 1.2 V, RSEL 0 | at least 0.576 | V | 0.6012 | 0.6097 | 0.5916 | 0.5922 | 0.6093 |
| Highest VREF at 1.2 V, RSEL 0 | at most 0.624 | V | 0.6024 | 0.6145 | 0.5967 | 0.5971 | 0.6134 |
| Lowest VREF at 1.2 V, RSEL 1 | at least 0.768 | V | 0.8015 | 0.8129 | 0.7887 | 0.7896 | 0.8124 |
| Highest VREF at 1.2 V, RSEL 1 | at most 0.832 | V | 0.8032 | 0.8193 | 0.7956 | 0.7961 | 0.8178 |
| Tempco, 1.08 and 1.32 V | at most 60 | ppm/C | 12.80 | 49.25 | 52.24 | 49.67 | 41.79 |
| Line regulation | at most 1 | %/V | 0.038 | 0.033 | 0.052 | 0.035 | 0.051 |
| PSRR at 1 kHz, 10 pF | at least 45 | dB | 61.80 | 60.78 | 60.84 | 60.75 | 61.16 |
| Phase margin | at least 50 | deg | 63.50 | 64.79 | 62.25 | 62.29 | 64.79 |
| Model against transistors | at most 2 | mV | 0.262 | 0.375 | 0.411 | 0.479 | 0.310 |
| Least VSD - VDsat of M1-M3, 1.08 V | at least 0.080 | V | 0.105 | **0.0746** | 0.126 | 0.123 | 0.0804 |
| VDD - PB, 1.32 V | at least 0.295 | V | 0.366 | 0.441 | 0.297 | 0.397 | 0.340 |

The amplifier's bench feeds its bias from an ideal PTAT source, so its rows do not see the
passive corners, and slow_mos repeats slow (fast_mos repeats fast).

Against the circuit before the wider mirror, PSRR at the crossing fast_mos, 125 C, 1.08 V went
from 44.15 dB (RSEL 0; no figure at RSEL 1, whose run was stopped by the clock) to 63.79 dB
and 61.16 dB, and the worst PSRR of the five corners is now 60.75 dB. The tempco at slow_mos
went from 59.13 to 49.67 ppm/C, while slow went from 37.81 to 49.25 and fast from 48.38 to
52.24 ppm/C. The goal of 48 ppm/C at every corner is missed at slow, fast and slow_mos; the
table of swapped corners below shows why. The start-up at slow_mos now takes 40.4 us to settle,
against 34.3 us, within the 50 us of the row.

### PSRR at the crossings

Worst PSRR at 1 kHz over -40..125 C and 1.08..1.32 V, and at 125 C, 1.08 V, from the same runs
(dB):

| Corner | RSEL 0, worst | RSEL 0, 125 C, 1.08 V | RSEL 1, worst | RSEL 1, 125 C, 1.08 V |
|---|---|---|---|---|
| tt | 64.29 (-40 C, 1.08 V) | 65.93 | 61.80 (-40 C, 1.08 V) | 63.48 |
| slow | 63.25 (125 C, 1.08 V) | 63.25 | 60.78 (125 C, 1.08 V) | 60.78 |
| fast | 63.35 (125 C, 1.08 V) | 63.35 | 60.84 (125 C, 1.08 V) | 60.84 |
| slow_mos | 63.23 (-40 C, 1.08 V) | 65.80 | 60.75 (-40 C, 1.08 V) | 63.39 |
| fast_mos | 63.79 (125 C, 1.08 V) | 63.79 | 61.16 (125 C, 1.08 V) | 61.16 |

### Headroom

The `headroom` bench runs on the schematic and prints, at one power-on operating point, VSD -
VDsat of M1, M2 and M3 (PSP's `vdss`), VDD - PB, D1 - VTOP, the cascodes' VTOP - VA and their
own VSD - VDsat, and MR's current against an MC1 finger's (MR density). The rows' runs on the
extracted core print the node figures themselves (`vsd_m1_v`, `vsd_m2_v`, `vsd_m3_v`,
`vdd_pb_v`, `d1_vtop_mv`, `vtop_va_v`), since extraction renumbers the devices. From the runs
above, RSEL 1:

| Corner | Least VSD - VDsat, 1.08 V (mV) | VDD - PB at 125 C, 1.32 V (V) | D1 - VTOP at 125 C (mV) | D1 - VTOP at -40 C (mV) | VTOP - VA at -40 C (V) | MC1's VSD - VDsat at -40 C (mV) | MR density at 125 C |
|---|---|---|---|---|---|---|---|
| tt | 105.0 (125 C) | 0.366 | -0.03 | +2.07 | 0.099 | 7.2 | 0.999 |
| slow | 74.6 (125 C) | 0.441 | +0.85 | +2.80 | 0.097 | 1.5 | 0.991 |
| fast | 126.1 (125 C) | 0.297 | -0.42 | +1.56 | 0.100 | 11.1 | 1.001 |
| slow_mos | 122.7 (125 C) | 0.397 | +0.12 | +1.93 | 0.101 | 11.7 | 0.999 |
| fast_mos | 80.4 (125 C) | 0.340 | -0.15 | +2.36 | 0.096 | 1.0 | 0.999 |

At the two hot crossings D1 sits within 0.15 mV of VTOP. At slow, 125 C the self-cascoded copy
runs MR 0.9% lean (its bottom device's drain sits highest there), and D1 - VTOP is +0.85 mV.
Cold, every corner leaves D1 2-3 mV above VTOP, since the cascode fingers sit at their VDsat (1-12
mV of VSD - VDsat) while the diode MR sits at 0.46 V. No row needs the cold figure.

The mirror unit was chosen between these two bounds (`doc/core.md`). The 80 mV that the bench
asks for is missed at slow, 125 C, 1.08 V by 5.4 mV. Three sizes were run: two fingers of 4/6 um
gave 88 mV but put PB at VDD - 0.272 V, where no amplifier top tried gave 60 dB (54-58 dB);
4/8.5 um gave 75 mV and VDD - 0.2949 V, 0.1 mV above the amplifier's tested top; 4/8.7 um, as
built, gives 74.6 mV and VDD - 0.2965 V. The miss is listed in `signoff/pending`; PSRR there is
60.78 dB on the schematic.

### The MOS term of the tempco

Before the wider mirror the tempco at slow_mos was 59.1 ppm/C, about 10 ppm/C above fast, which
has the same passive and npn corners. `make swaps` runs `core_tc` (the whole reference at
1.2 V, both ranges) on `char/swaps.toml`, whose corners change one part at a time. Run: `make
swaps`, 2026-12-26 08:02 UTC, commit ff9461c; the same configuration on commit fc30b9d, the
circuit before, 2026-12-26 06:21 UTC. RSEL 1, ppm/C:

| Corner | MOS | res | hbt | Before | Now |
|---|---|---|---|---|---|
| tt | tt | typ | typ | 15.6 | 12.5 |
| tt_mos_ss | ss | typ | typ | 20.0 | 11.6 |
| tt_mos_ff | ff | typ | typ | 11.3 | 14.1 |
| tt_res_wcs | tt | wcs | typ | | 30.4 (RSEL 0) |
| tt_passives_of_fast | tt | wcs | bcs | 53.5 | 50.0 |
| slow_mos | ss | wcs | bcs | 58.7 | 49.4 |
| fast | ff | wcs | bcs | 47.9 | 51.8 |
| tt_passives_of_slow | tt | bcs | wcs | 41.8 | 44.2 |
| slow | ss | bcs | wcs | | 48.8 |
| fast_mos | ff | bcs | wcs | | 41.3 |

A blank cell is a run that was stopped before it ended. With the fast corner's passives and npn,
the MOS corner moved the tempco by 10.8 ppm/C from ss
to ff before, and by 2.4 ppm/C (the other way) now. To find the block, the same three corners
were run with one block from each circuit (`signoff sim char/swaps.toml core_tc --corner
slow_mos,tt_passives_of_fast,fast --at rsel=1` on scratch copies, 2026-12-26): the new core
with the old amplifier gave 46.6, 46.2 and 44.8 ppm/C (1.8 from ss to ff), the old core with
the new amplifier 61.9, 57.3 and 53.5 (8.4). So the core carried the MOS term: the old mirror
near triode hot and MR's copy, which drifted with the MOS corner. The new amplifier adds about
3 ppm/C at ff, where its offset in the loop fell by about 37 uV from -40 to 125 C (scratch
operating points of the schematics).

What is left at the corners is the spread of VBE over the passive and npn corners: each of res
wcs and hbt bcs alone gives about 30 ppm/C at tt, and both together 50 ppm/C, whatever the MOS.
The goal of 48 ppm/C at every corner is therefore out of reach of the MOS side. Three attempts
at the amplifier's share were run at fast and slow, 1.2 V, RSEL 1 (`signoff sim char/swaps.toml
core_tc --corner fast,slow` on scratch copies with mirror fingers of 4/8.5 um, 2026-12-26):
MT1/MT2 of 16/8 um, 51.7 and 49.0 ppm/C; 24/8 um, 53.8 and 48.4; 12/8 um, 50.8 and 49.2, but
with 59.8 dB at the amplifier's top, under its row. As built (16/8 um, fingers of 4/8.7 um) the
swapped-corner run gives 51.8 and 48.8. R2/R1 already centres the slow and fast slopes (+6.4 and -6.8 mV over the range at
1.08 V), and the next step that whole units allow is far coarser than the 0.1% a recentring
would take. The miss is listed in `signoff/pending` with its best figure.

## Start-up ramps

The specification's start-up row uses a 10 us ramp. `make startup-ramps` runs the `startup`
bench of `signoff/meegap.toml` at tt, slow and fast with a 1 us and a 1 ms ramp
(`--at ramp_us=1,1000`), and with a 10 us ramp that stops at 0.8 V for 20 us on the way
(`--at pause_v=0.8 --at pause_us=20`). Each corner runs both ranges at -40 and 125 C and at
1.08 and 1.32 V, eight runs a ramp. Settling counts from the end of the ramp, pause included.

Run: `make startup-ramps`, 2026-12-25 17:15-17:18 UTC. All 72 runs settled within the 50 us of
the start-up row, and none ended in a degenerate state.

| Ramp | Corner | Runs | Longest settling (us) | Degenerate | Highest VREF (V) | Longest above 1.1 x nominal (us) |
|---|---|---|---|---|---|---|
| 1 us | tt | 8 | 29.0 | 0 | 1.302 | 19.4 |
| 1 us | slow | 8 | 27.9 | 0 | 1.301 | 20.4 |
| 1 us | fast | 8 | 30.1 | 0 | 1.304 | 18.2 |
| 10 us, 20 us at 0.8 V | tt | 8 | 19.2 | 0 | 1.295 | 12.5 |
| 10 us, 20 us at 0.8 V | slow | 8 | 21.1 | 0 | 1.291 | 16.8 |
| 10 us, 20 us at 0.8 V | fast | 8 | 17.3 | 0 | 1.105 | 7.6 |
| 1 ms | tt | 8 | 0.0 | 0 | 0.823 | 0.0 |
| 1 ms | slow | 8 | 0.0 | 0 | 0.847 | 0.0 |
| 1 ms | fast | 8 | 0.0 | 0 | 0.798 | 0.0 |

With the 1 ms ramp the reference is regulating before the supply reaches its end, so the
settling time is 0. Cold, the reference already runs during the pause, with VREF near 0.78 V at
VDD = 0.8 V (tt, -40 C, RSEL 1), and the overshoot after the pause is shorter than after a
plain 10 us ramp. Hot, VREF is still rising at the end of the pause (0.54 V at tt, 125 C,
RSEL 1) and settles after it. The worst cases in every ramp are cold, in the 0.8 V range.

## Mismatch

`make mc SEED=1` runs the accuracy row's 40 mismatch samples at the slow corner, -40 C (and the
stretch row's 40 at 1.0 V), then the tempco and line benches on 40 samples of the tt models with
mismatch at 1.08 V, both ranges. `python3 -m meegap.mc` reads every sample's figures from the
run folders and prints the table. The error is each sample's VREF against the typical VREF
(tt, no mismatch, 27 C, 1.2 V). The accuracy runs used the extracted core, the tempco and line
runs its schematic.

Run: `make mc SEED=1`, 2026-12-25 17:43-18:33 UTC. make ended with exit status 2, as the
mc_tempco row was missed.

Every sample of both accuracy rows stayed within 4% of typical. The per-sample tempco missed the
specification's 60 ppm/C in 3 of 40 samples in each range; line regulation was met by every
sample.

| Figure | Conditions | Samples | Mean | Sigma | Least | Greatest | Limit | Outside |
|---|---|---|---|---|---|---|---|---|
| Accuracy error (%) | slow, -40 C, 1.08 V, RSEL 0 | 40 | 1.51 | 0.90 | -0.17 | 3.75 | within 4% | 0 |
| Accuracy error (%) | slow, -40 C, 1.08 V, RSEL 1 | 40 | 1.50 | 0.88 | -0.32 | 3.53 | within 4% | 0 |
| Accuracy error (%) | slow, -40 C, 1.0 V, RSEL 0 (stretch) | 40 | 1.55 | 0.91 | -0.13 | 3.87 | within 4% | 0 |
| Accuracy error (%) | slow, -40 C, 1.0 V, RSEL 1 (stretch) | 40 | 1.54 | 0.89 | -0.28 | 3.65 | within 4% | 0 |
| Tempco (ppm/C) | tt, 1.08 V, RSEL 0 | 40 | 32.4 | 19.7 | 6.2 | 87.7 | at most 60 | 3 |
| Tempco (ppm/C) | tt, 1.08 V, RSEL 1 | 40 | 32.4 | 19.8 | 6.0 | 87.9 | at most 60 | 3 |
| Line regulation (%/V) | tt, 1.08-1.32 V, 27 C, RSEL 0 | 40 | 0.018 | 0.013 | 0.001 | 0.051 | at most 1 | 0 |
| Line regulation (%/V) | tt, 1.08-1.32 V, 27 C, RSEL 1 | 40 | 0.018 | 0.013 | 0.001 | 0.051 | at most 1 | 0 |

The accuracy's mean of +1.5% is the slow corner's own shift, and its worst sample (+3.75%) leaves
0.25% of margin. The tempco spread comes from a PTAT error term: the worst sample (10017,
RSEL 1) falls in a straight line from 0.7836 V at -40 C to 0.7720 V at 125 C, 70 uV/K, and sits
2.7% low at 27 C, as an error of c T would. Each npn13G2 instance draws its own IS mismatch of
10%, so with Q1 at 9 units and Q2 at 72 the spread of dVBE is about 0.9 mV at 27 C. R2/R1 and
RS/R2 carry that to about 5 mV on VREF, or about 22 ppm/C as a slope, close to the 19.7 ppm/C
seen. The amplifier's offset drift may add to it and was not separated in these runs. The
specification's tempco row is judged without mismatch and is met. Over these mismatch samples
the limit is not, and bringing the spread under it needs a change in the core, such as more npn
units, since the specification asks for an untrimmed part.

## Planted start-up fault

`tests/faults/msc_gate_vss.patch` puts MSC's gate on VSS instead of BUP, so S is never pulled
down and MSB holds PB low after start-up. Its `[[fault]]` in `signoff/meegap.toml` names the
degenerate row.

Run: `signoff run signoff/meegap.toml --only faults --out build/char/faults -j 4`, 2026-12-25
17:18-17:43 UTC. The fault was caught: the degenerate row failed at all 24 points, each run
ending with S at VDD, PB at 0.06-0.17 V and VREF near VTOP (0.79 V in the 0.6 V range at slow,
-40 C, 1.08 V). The other planted fault (the compensation capacitor ten times too small)
stayed a listed miss, as before. `--only` selects whole checks, not single faults, so both
faults ran.

## Planted resistor fault

`tests/faults/r1_branch_open.patch` leaves out one of R1's five parallel branches in the
schematic and the layout alike, so R2/R1 falls from 7.47 to 7.26. The layout script spreads
the remaining 101 rhigh units over the same two rows, with two more dummies, so the drawn core
keeps its size, is DRC clean and matches its schematic (`signoff run signoff/mg_core.toml
--only drc,lvs` on a patched copy, 2026-12-25).

Its `[[fault]]` in `signoff/meegap.toml` names the vref_0v8 row. In `signoff run
signoff/meegap.toml --only faults -j 2` with only this fault listed (2026-12-25, 22:11-23:06
UTC) it was caught: VREF at tt, 27 C, 1.2 V was 0.7908 V at RSEL = 1, against 0.8005 V without
it, and 0.5931 V at RSEL = 0, so vref_0v6 would catch it too. On a patched copy the tempco at
fast, 1.32 V, RSEL = 1 was 89.2 ppm/C (`signoff sim signoff/meegap.toml tempco --corner fast`),
over the 60 ppm/C of the tempco row.

## Failures met

1. **S sat at up to 43 mV in regulation, cold.** Bias bench, slow_mos, -40 C, 1.32 V (and 14 mV
   at tt, -40 C, 1.2 V): MSC, gated by BUP at 0.29-0.31 V, could not sink MSA's current cold.
   The whole reference ended its start-up with S at 41 mV at slow_mos, -40 C, 1.32 V, close to
   the 50 mV at which the start-up counts as still pulling. Fix: MB4 in mg_bias from 0.5/8 um to
   0.5/32 um, which keeps BUP at 0.31 V or more. S is now at most 5.9 mV (slow_mos).
2. **A wider MSC stopped the reference from starting hot.** The first fix, MSC 16/0.5 um with
   MB4 at 16 um, brought S under 1.3 mV, but 16 of the 20 start-up runs at 125 C (five corners)
   did not reach the regulating state. At tt, fast and fast_mos VREF stayed at 0.01-0.1 V:
   MSC's own leakage in the off state beat MSA, so S never rose. Fix: MSC back to 4/0.5 um,
   and the change made in MB4 alone (entry 1).
