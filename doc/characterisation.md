# Characterisation runs

These runs go beyond CI. They take the blocks to the crossings of the corners, the start-up to
other supply ramps, and the mismatch samples through tempco and line regulation. They were made
with `signoff sim`, and the fault check with `signoff run --only faults`, so none of them is a
sign-off. All are schematic runs but the accuracy part of `make mc`, which came from
`signoff/meegap.toml` after it had named the drawn core's layout, and so simulated the extracted
`mg_core` (C only, npn13G2 with selft=0) with the other blocks as schematics. Each section gives
the command, the date and the result, misses included. They ran on commit 3b27e65 with the
working tree of the same day, in which `mg_bias` and `mg_start` already had the changes
described under "Failures met".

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
every corner covers 1.08 to 1.32 V and -40 to 125 C. `make corners CORNER=NAME` runs the
amplifier's, the bias generator's and the start-up's own benches, `core_tc` (the reference's
tempco at 1.2 V) and the whole reference's `tempco` and `line` benches at that corner.

Run: `make corners CORNER=slow_mos`, then `fast_mos`, `tt`, `slow` and `fast`, 2026-12-25
17:00-17:15 UTC. Every row was met at every corner. Worst values:

| Row | Limit | Unit | tt | slow | fast | slow_mos | fast_mos |
|---|---|---|---|---|---|---|---|
| Amplifier DC gain, OUT at VDD - 0.55 V | at least 60 | dB | 69.26 | 69.80 | 68.14 | 69.80 | 68.14 |
| Amplifier DC gain, OUT at VDD - 0.37 V | at least 60 | dB | 61.50 | 61.59 | 61.07 | 61.59 | 61.07 |
| Amplifier Gm over CM 0.05-0.8 V | at most 30 | % | 13.02 | 13.58 | 13.87 | 13.58 | 13.87 |
| Pair handover CM | at most 0.32 | V | 0.255 | 0.287 | 0.225 | 0.287 | 0.225 |
| Amplifier systematic offset | -30 .. 30 | uV | -2.04 .. 5.48 | 2.28 .. 17.46 | -8.16 .. -5.07 | 2.28 .. 17.46 | -8.16 .. -5.07 |
| Start-up node S with bias flowing | at most 10 | mV | 3.66 | 2.70 | 4.54 | 5.93 | 2.41 |
| Bias generator's current at 27 C | at most 2.5 | uA | 1.14 | 1.50 | 0.91 | 0.91 | 1.51 |
| Start-up settling, 10 us ramp | at most 50 | us | 28.08 | 26.94 | 28.96 | 34.32 | 22.10 |
| Degenerate end state | at most 0 | count | 0 | 0 | 0 | 0 | 0 |
| Tempco at 1.2 V (core_tc) | at most 60 | ppm/C | 15.62 | 37.55 | 47.92 | 58.70 | 46.59 |
| Lowest VREF at 1.2 V, RSEL 0 | at least 0.576 | V | 0.5997 | 0.6101 | 0.5889 | 0.5913 | 0.6072 |
| Highest VREF at 1.2 V, RSEL 0 | at most 0.624 | V | 0.6013 | 0.6138 | 0.5937 | 0.5971 | 0.6118 |
| Lowest VREF at 1.2 V, RSEL 1 | at least 0.768 | V | 0.7996 | 0.8135 | 0.7852 | 0.7884 | 0.8096 |
| Highest VREF at 1.2 V, RSEL 1 | at most 0.832 | V | 0.8017 | 0.8184 | 0.7915 | 0.7961 | 0.8157 |
| Tempco, 1.08 and 1.32 V | at most 60 | ppm/C | 16.13 | 37.81 | 48.38 | 59.13 | 46.88 |
| Line regulation | at most 1 | %/V | 0.072 | 0.041 | 0.066 | 0.043 | 0.178 |

The amplifier's bench feeds its bias from an ideal PTAT source, so its rows do not see the
passive corners, and slow_mos repeats slow (fast_mos repeats fast).

The thin case is the tempco at slow_mos, 59.1 ppm/C against 60. There the npn and the sheet
resistance both lower VBE, as at the fast corner, while the MOS devices are slow. This is the
core's curvature and centring (R2/R1), not a block failure, and it is left to the core's
design.

PSRR, phase margin and the model row were added to `make corners` later and run at the two
crossing corners: `signoff sim char/corners.toml psrr loop model --corner slow_mos,fast_mos
--samples 0 -j 4`, 2026-12-26 00:23-00:42 UTC, on the schematics (the core's own wire loads are
missing there, so PSRR reads higher than on the extracted core).

| Row | Limit | Unit | slow_mos | fast_mos |
|---|---|---|---|---|
| PSRR at 1 kHz, 10 pF | at least 45 | dB | 60.41 | **44.15** (one point not measured) |
| Phase margin | at least 50 | deg | 70.13 | 73.27 |
| Model against transistors | at most 2 | mV | 0.600 | 0.239 |

PSRR misses at fast_mos, 125 C, 1.08 V: 44.15 dB at RSEL 0, with 44.20 dB at DC, where the
same corner gives 72.8 dB at 1.32 V and every other point 60 dB or more. At RSEL 1 that point
gave no figure, because the AC run from the settled state ran over the bench's 300 s limit. The
operating point shows why the supply gets through: the bcs sheet and the wcs npn put VTOP at
0.815 V, so at 1.08 V the mirror devices M1, M2 and M3 keep only 0.265 V across them, hot and
in the fast MOS corner. The same corner's line regulation, 0.178 %/V, is already the worst of
the five. This is listed in `signoff/pending` (crossing-psrr) and not yet fixed; it needs more
headroom in the mirror at 1.08 V, which changes the drawn core.

The start-up's peak VREF and the time that VREF spends above 1.1 x nominal, from the same
runs (figures, not rows):

| Corner | Highest VREF (V) | Where | Longest above 1.1 x nominal (us) | Where |
|---|---|---|---|---|
| tt | 1.307 | RSEL 1, -40 C, 1.32 V | 19.8 | RSEL 1, -40 C, 1.08 V |
| slow | 1.304 | RSEL 1, -40 C, 1.32 V | 20.5 | RSEL 1, -40 C, 1.08 V |
| fast | 1.308 | RSEL 1, -40 C, 1.32 V | 18.6 | RSEL 1, -40 C, 1.08 V |
| slow_mos | 1.310 | RSEL 1, -40 C, 1.32 V | 23.1 | RSEL 1, -40 C, 1.08 V |
| fast_mos | 1.300 | RSEL 1, -40 C, 1.32 V | 16.6 | RSEL 1, -40 C, 1.08 V |

Cold, VREF goes up to the supply for about 20 us at power-up in the 0.8 V range. MSB holds PB
at 0 V until the bias flows, and the amplifier then slews PB up. No row bounds this. A user
whose load can't take the supply on VREF for 25 us must know it.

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
