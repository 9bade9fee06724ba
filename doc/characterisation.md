# Characterisation runs

These runs go beyond CI. They take the blocks to the crossings of the corners, the start-up to
other supply ramps, and the mismatch samples through tempco and line regulation. They were made
with `signoff sim`, and the fault check with `signoff run --only faults`, so none of them is a
sign-off. Each section gives the command, the date, the commit and the result, misses included.
The corner runs, the start-up ramps, the cascode-held state and the mismatch runs are of the
circuit with MC5 1.25 times MR (commit 22d9fdd and after). The headroom and swapped-corner runs
are of the circuit before it, with the wider mirror (commit ff9461c); its corner run put the
headroom at 74.6 mV where the new one gives 74.4 mV. The sections on the planted faults ran on
older circuits still (commit 3b27e65 and the working tree of that day) and are kept as their
record.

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

Run: `make corners CORNER=NAME` for each of the five, two at a time, 2026-12-26 13:36-13:55 UTC,
commit 22d9fdd (MC5 1.25 times MR, MSF, the series stacks). Every row was met at every corner but
one: the mirror's headroom at slow, 125 C, 1.08 V (74.4 mV against the 80 mV that the headroom
bench asks for). `make` ended with exit status 2 at slow and 0 at the other four. Worst values,
with those of the run at commit ff9461c (07:44-08:06 UTC, the circuit before) where they moved:

| Row | Limit | Unit | tt | slow | fast | slow_mos | fast_mos |
|---|---|---|---|---|---|---|---|
| Amplifier DC gain, OUT at a core mirror unit's gate | at least 60 | dB | 65.64 | 67.30 | 62.00 | 67.30 | 62.00 |
| Amplifier DC gain, OUT at VDD - 0.295 V | at least 60 | dB | 60.71 | 60.97 | 60.19 | 60.97 | 60.19 |
| Amplifier Gm over CM 0.05-0.8 V | at most 30 | % | 11.20 | 10.84 | 11.41 | 10.84 | 11.41 |
| Pair handover CM | at most 0.32 | V | 0.255 | 0.287 | 0.225 | 0.287 | 0.225 |
| Amplifier systematic offset | -30 .. 30 | uV | -17.8 | -17.0 | -21.9 (-19.4) | -17.0 | -21.9 (-19.4) |
| Start-up node S with bias flowing | at most 10 | mV | 2.57 | 1.81 | 3.43 | 3.22 (5.93) | 2.00 |
| Bias generator's current at 27 C | at most 2.5 | uA | 1.14 | 1.50 | 0.91 | 0.91 | 1.51 |
| Start-up settling, 10 us ramp | at most 50 | us | 15.9 (28.9) | 13.6 (26.8) | 25.3 (29.8) | 21.4 (40.4) | 23.0 (18.9) |
| Degenerate end state | at most 0 | count | 0 | 0 | 0 | 0 | 0 |
| Tempco at 1.2 V (core_tc) | at most 60 | ppm/C | 12.45 | 50.38 | 51.91 | 49.05 | 41.56 |
| Lowest VREF at 1.2 V, RSEL 0 | at least 0.576 | V | 0.6011 | 0.6096 | 0.5916 | 0.5922 | 0.6093 |
| Highest VREF at 1.2 V, RSEL 0 | at most 0.624 | V | 0.6024 | 0.6146 | 0.5967 | 0.5971 | 0.6134 |
| Lowest VREF at 1.2 V, RSEL 1 | at least 0.768 | V | 0.8015 | 0.8128 | 0.7887 | 0.7896 | 0.8123 |
| Highest VREF at 1.2 V, RSEL 1 | at most 0.832 | V | 0.8032 | 0.8194 | 0.7956 | 0.7961 | 0.8178 |
| Tempco, 1.08 and 1.32 V | at most 60 | ppm/C | 12.77 | 50.65 (49.25) | 52.37 | 49.38 | 41.87 |
| Line regulation | at most 1 | %/V | 0.055 | 0.031 | 0.065 | 0.047 | 0.079 (0.051) |
| PSRR at 1 kHz, 10 pF | at least 45 | dB | 59.90 (61.80) | 62.15 | 58.91 (60.84) | 61.10 | 54.88 (61.16) |
| Phase margin | at least 50 | deg | 63.33 | 64.61 | 62.09 | 62.07 | 64.65 |
| Model against transistors | at most 2 | mV | 0.288 | 0.327 | 0.410 | 0.485 | 0.310 |
| Least VSD - VDsat of M1-M3, 1.08 V | at least 0.080 | V | 0.105 | **0.0744** | 0.126 | 0.123 | 0.0804 |
| VDD - PB, 1.32 V | at least 0.295 | V | 0.366 | 0.441 | 0.297 | 0.397 | 0.340 |

The amplifier's bench feeds its bias from an ideal PTAT source, so its rows do not see the
passive corners, and slow_mos repeats slow (fast_mos repeats fast).

The start-up settles 5 to 19 us sooner at four corners, as the amplifier now acts about 1.5 us
after its bias arrives (MSF) and no run lingers in the cascode-held state; at fast_mos it takes
4 us longer, still within the row. The price of MC5's extra width is PSRR hot at 1.08 V: D5 sits
6-10 mV under VTOP, so M5 works a little further from triode than M3, and the worst PSRR of the
five corners fell from 60.75 to 54.88 dB (fast_mos, 125 C, 1.08 V, RSEL 1), 9.9 dB above the
limit. The other rows moved by less than their last shown digit or as the table gives. The tempco
goal of 48 ppm/C stays missed at slow, fast and slow_mos (the table of swapped corners below).

Before that, against the circuit before the wider mirror (commit ff9461c against 3b27e65), PSRR
at the crossing fast_mos, 125 C, 1.08 V went from 44.15 dB (RSEL 0; no figure at RSEL 1, whose
run was stopped by the clock) to 63.79 dB and 61.16 dB. The tempco at slow_mos went from 59.13
to 49.67 ppm/C, while slow went from 37.81 to 49.25 and fast from 48.38 to 52.24 ppm/C.

### PSRR hot at 1.08 V against MC5's width

`signoff sim char/corners.toml psrr --corner tt,slow,fast,slow_mos,fast_mos --at temp=125 --at
vdd=1.08 --at rsel=0,1` with MC5 at three widths and MSF of two devices, 2026-12-26 (schematic;
PSRR at 1 kHz in dB, the worse range of each corner):

| MC5 | tt | slow | fast | slow_mos | fast_mos | Forced start at -40 C, 1.08 V (longest, us) |
|---|---|---|---|---|---|---|
| 4/2 um (as MR) | 63.53 | 59.87 | 60.80 | 63.51 | 61.30 | held in the state |
| 4.5/2 um | 61.45 | 64.24 | 59.72 | 62.37 | 57.16 | 41.9 (54.2 at 1.0 V) |
| 5/2 um, as built | 59.90 | 62.20 | 58.91 | 61.49 | 54.88 | 29.9 (31.8 at 1.0 V) |
| two 4/2 um fingers | 55.72 | | | | | 20.6 |

At slow the residual error of the old circuit has the other sign, and the offset of D5 first
cancels it. Two fingers were run at tt only, since 8 dB there settled the choice. At 4.5 um
fast_mos, RSEL 0 gave no figure: its settled pass landed 73 uV from the power-on state, and the
bench refuses that.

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

## The 25:200 array: centring R2/R1

With Q1 at 25 units VBE1 falls by VT ln(25/9) and its slope steepens, so R2/R1 had to rise. We
kept R2 and tried three R1 tails of single units in parallel, then settled on nine pairs with R2's
tail as two singles. Runs: `signoff sim char/corners.toml tempco --corner
tt,slow,fast,slow_mos,fast_mos --at rsel=1 --samples 0` on the schematics, 2026-12-26 19:25-19:59
UTC, working tree on commit e44df54 (25:200 array). Tempco in ppm/C, the worse of 1.08 and 1.32 V:

| R1 (units) | R2 (units) | R2/R1 | tt | slow | fast | slow_mos | fast_mos | VREF at 27 C, tt (V) |
|---|---|---|---|---|---|---|---|---|
| 3.25 | 25.4 | 7.82 | 32.1 | 34.1 | 70.1 (1.32 V) | 67.5 | 24.5 (1.32 V) | 0.7969 |
| 3.2 | 25.4 | 7.94 | 12.3 | 57.9 | 47.8 (1.32 V) | 45.5 | 49.1 (1.32 V) | 0.8025 |
| 3.17 | 25.4 | 8.02 | 18.0 | 74.2 | 33.1 (1.32 V) | 30.9 | 66.0 (1.32 V) | 0.8063 |
| 3.22 | 25.5 | 7.91 | 15.6 | 53.1 | 52.4 | 49.7 | 43.9 | 0.7982 (extracted, CI) |

In the first three the bias copied BUP one to one from a three-unit Q3, and at fast and fast_mos,
125 C, 1.08 V the power-on op ended before VREF settled (`doc/failures.md`, entry 51), so only
1.32 V is given there. The last row has the bias as built. The slope at slow rises by about 190
ppm/C for each unit of R2/R1 and falls at fast and slow_mos by about 180, so the two cross near
7.91. Nine pairs in R1 (21 units) also match better than five.

### The 25:200 core at the crossings

`make corners CORNER=slow_mos` and `CORNER=fast_mos` on the schematics, 2026-12-26 20:05-20:40
UTC, working tree on commit 2241764 with the final circuit (25:200, R2/R1 7.91, the bias as
built). PSRR and phase margin failed there at every point with KLU (`doc/failures.md`, entry 53).
The rerun with the sparse solver in that deck (`signoff sim char/corners.toml psrr loop`, 22:22
UTC) was stopped at 22:41 to free the machine, after 21 of the 24 PSRR points and before any
loop point, so the phase margin at the crossings is not shown on this core. The mirror's headroom
at tt, slow and fast came from `signoff sim char/corners.toml headroom` (20:47 UTC). Every row
that ran was met at both crossings:

| Row | Limit | Unit | slow_mos | fast_mos |
|---|---|---|---|---|
| Start-up node S with bias flowing | at most 10 | mV | 6.88 | 3.66 |
| Start-up settling, 10 us ramp | at most 50 | us | 20.3 | 24.3 |
| Degenerate end state | at most 0 | count | 0 | 0 |
| Tempco at 1.2 V (core_tc) | at most 60 | ppm/C | 49.51 | 43.86 |
| Tempco, 1.08 and 1.32 V | at most 60 | ppm/C | 49.74 | 44.11 |
| Line regulation | at most 1 | %/V | 0.047 | 0.072 |
| PSRR at 1 kHz, 10 pF (11 and 10 of 12 points) | at least 45 | dB | 61.36 | 58.45 |
| Phase margin | at least 50 | deg | not run | not run |
| Model against transistors | at most 2 | mV | 1.060 | 0.445 |
| Least VSD - VDsat of M1-M3, 1.08 V | at least 0.080 | V | 0.126 | 0.0842 |
| VDD - PB, 1.32 V | at least 0.295 | V | 0.396 | 0.339 |

The amplifier's own rows repeat those of slow and fast, as its bench feeds an ideal bias. At
slow, 125 C, 1.08 V the mirror's headroom is 78.3 mV, against 74.4 mV on the 9:72 core.

## The cascode-held state

The `cascode_state` bench (`doc/benches.md`) starts the reference with the mirror in triode and
MR's threshold 4 mV nearer zero. Runs at -40 C, both ranges, on the circuit before (commit
5a19127, MC5 as wide as MR) and on the new one (commit 22d9fdd), 2026-12-26. Extracted:
`signoff sim signoff/meegap.toml cascode_state --corner tt,slow,fast --at temp=-40 --at
vdd=1.08 --at rsel=0,1`; schematic: the same bench on a scratch configuration with the five
corners of `char/corners.toml`, at 1.0 and 1.08 V. Settling from the release, in us, the worse
range:

| Circuit | Netlist | VDD (V) | tt | slow | fast | slow_mos | fast_mos |
|---|---|---|---|---|---|---|---|
| MC5 as MR | extracted | 1.08 | held | held | held | | |
| MC5 as MR | schematic | 1.08 | held | held | held | held | held |
| MC5 1.25 times MR | extracted | 1.08 | 22.3 | 23.9 | 25.3 | | |
| MC5 1.25 times MR | schematic | 1.08 | 22.1 | 23.8 | 25.2 | 29.9 | 16.8 |
| MC5 1.25 times MR | schematic | 1.0 | 24.0 | 27.9 | 26.2 | 31.8 | 18.7 |

"Held" means VREF still at 0.804-0.807 V (0.6 V range) or 1.072-1.076 V (0.8 V range) and VDD -
VTOP 4-8 mV after 100 us. On the old circuit the forced start left the state at tt and fast at
27 and 125 C (19-71 us) and held at slow and slow_mos up to 27 C, so the rows take -40 C. The
fault `tests/faults/mc5_as_mr.patch` puts the old width back: on the schematics it held at tt,
slow and fast.

Power-up with mismatch at slow_mos, -40 C, 16 samples a point (scratch configuration, default
seed, schematic, `startup` bench):

| Circuit | VDD (V) | RSEL 0 | RSEL 1 |
|---|---|---|---|
| MC5 as MR, MSF absent | 1.08 | 3 never settled, 1 settled at 66.8 us; 4 degenerate | 4 settled at 52.6-66.3 us; 1 degenerate |
| MC5 1.25 times MR, MSF | 1.08 | 16 settled, 16.4-21.5 us | 16 settled, 20.1-23.4 us |
| MC5 1.25 times MR, MSF | 1.0 | 16 settled, 17.4-24.3 us | 16 settled, 20.0-24.9 us |

The two rows of the new circuit draw other samples than the old one, as the netlist changed.

## Start-up ramps

The specification's start-up row uses a 10 us ramp. `make startup-ramps` runs the `startup`
bench of `signoff/meegap.toml` at tt, slow and fast with a 1 us and a 1 ms ramp
(`--at ramp_us=1,1000`), and with a 10 us ramp that stops at 0.8 V for 20 us on the way
(`--at pause_v=0.8 --at pause_us=20`). Each corner runs both ranges at -40 and 125 C and at
1.08 and 1.32 V, eight runs a ramp. Settling counts from the end of the ramp, pause included.

Run: `make startup-ramps`, 2026-12-26 13:58-14:04 UTC, commit 22d9fdd, on the extracted core.
All 72 runs settled within the 50 us of the start-up row, and none ended in a degenerate state
(which now also asks for VDD - VTOP of at least 0.1 V).

| Ramp | Corner | Runs | Longest settling (us) | Degenerate | Highest VREF (V) | Longest above 1.1 x nominal (us) |
|---|---|---|---|---|---|---|
| 1 us | tt | 8 | 19.7 | 0 | 1.301 | 10.4 |
| 1 us | slow | 8 | 16.1 | 0 | 1.295 | 9.0 |
| 1 us | fast | 8 | 28.5 | 0 | 1.305 | 11.5 |
| 10 us, 20 us at 0.8 V | tt | 8 | 11.3 | 0 | 0.915 | 1.9 |
| 10 us, 20 us at 0.8 V | slow | 8 | 6.3 | 0 | 0.920 | 1.8 |
| 10 us, 20 us at 0.8 V | fast | 8 | 21.7 | 0 | 0.884 | 1.0 |
| 1 ms | tt | 8 | 0.0 | 0 | 0.809 | 0.0 |
| 1 ms | slow | 8 | 0.0 | 0 | 0.820 | 0.0 |
| 1 ms | fast | 8 | 0.0 | 0 | 0.800 | 0.0 |

With the 1 ms ramp the reference is regulating before the supply reaches its end, so the
settling time is 0. Cold, the reference already runs during the pause, and the overshoot after
it is short. The 1 us ramp still takes VREF to the supply in the 0.8 V range cold (1.30 V at
1.32 V) for up to 11.5 us, against 20.4 us in the run of 2026-12-25 17:15 UTC on the circuit
before the wider mirror (same command): the amplifier now acts as soon as its
bias arrives. No row bounds the peak. In that earlier run the longest settling was 30.1 us (1 us,
fast) and the longest time above 1.1 x nominal after a pause 16.8 us (slow).

## Mismatch

`make mc SEED=N` runs the accuracy row's 40 mismatch samples at the slow corner, -40 C, at 1.08 V
and at 1.0 V (the stretch row's supply), the power-up of 40 samples at slow_mos, -40 C, at the
same two supplies, and the tempco and line benches on 40 samples of the tt models with mismatch at
1.08 V (`char/mc.toml`), all on the extracted core and in both ranges. `python3 -m meegap.mc`
reads every sample's figures from the run folders, prints two tables and writes them to
`doc/mc_seedN.csv`, which the datasheet reads. The error is each sample's VREF against the
typical VREF (tt, no mismatch, 27 C, 1.2 V). A sample regulates when it settles within 1% by 50
us after the 10 us ramp and ends with VREF within 10% of nominal, |VB - VA| under 3 mV, VDD -
VTOP of 0.1 V or more and S at most 50 mV (`doc/benches.md`).

Runs on the 25:200 core (commit 2241764 with the working tree that became commit 0ac4566, the
same circuit and layout): `make mc SEED=1`, 2026-12-26 19:59-21:24 UTC. The run shared the
machine with other work, and its last step stopped on the typical run's folder, which this
`meegap.mc` no longer takes for a sample; the same tables then came from `python3 -m meegap.mc`
on its run folders, which also wrote `doc/mc_seed1.csv`.

| Figure | Conditions | SEED | Mean | Sigma | Least | Greatest | Limit | Outside |
|---|---|---|---|---|---|---|---|---|
| Accuracy error (%) | slow, -40 C, 1.08 V, RSEL 0 | 1 | 1.34 | 0.70 | 0.00 | 3.05 | within 4% | 0 |
| Accuracy error (%) | slow, -40 C, 1.08 V, RSEL 1 | 1 | 1.37 | 0.68 | -0.03 | 3.07 | within 4% | 0 |
| Accuracy error (%) | slow, -40 C, 1.0 V, RSEL 0 (stretch) | 1 | 1.35 | 0.70 | 0.01 | 3.06 | within 4% | 0 |
| Accuracy error (%) | slow, -40 C, 1.0 V, RSEL 1 (stretch) | 1 | 1.37 | 0.68 | -0.03 | 3.07 | within 4% | 0 |
| Tempco (ppm/C) | tt, 1.08 V, RSEL 0 | 1 | 23.6 | 12.8 | 11.4 | 58.8 | at most 60 | 0 |
| Tempco (ppm/C) | tt, 1.08 V, RSEL 1 | 1 | 23.5 | 12.9 | 11.2 | 58.8 | at most 60 | 0 |
| Line regulation (%/V) | tt, 1.08-1.32 V, 27 C, RSEL 0 | 1 | 0.022 | 0.013 | 0.004 | 0.052 | at most 1 | 0 |
| Line regulation (%/V) | tt, 1.08-1.32 V, 27 C, RSEL 1 | 1 | 0.022 | 0.013 | 0.004 | 0.052 | at most 1 | 0 |

`make mc SEED=2` was started on a copy of the same tree at 20:19 UTC. Its accuracy and power-up
runs finished, and its tempco stage was run again by its own command at 22:10 and stopped at
22:41 to free the machine for CI, after 79 of its 80 tempco runs and before its line runs. Its
figures below come from the run folders (the run's own `meegap.mc` table needs the line runs, so
there is no `doc/mc_seed2.csv`):

| Figure | Conditions | SEED | Mean | Sigma | Least | Greatest | Limit | Outside |
|---|---|---|---|---|---|---|---|---|
| Accuracy error (%) | slow, -40 C, 1.08 V, RSEL 0 | 2 | 1.32 | 0.82 | 0.03 | 2.91 | within 4% | 0 |
| Accuracy error (%) | slow, -40 C, 1.08 V, RSEL 1 | 2 | 1.31 | 0.80 | 0.06 | 2.92 | within 4% | 0 |
| Accuracy error (%) | slow, -40 C, 1.0 V, RSEL 0 (stretch) | 2 | 1.33 | 0.82 | 0.03 | 2.92 | within 4% | 0 |
| Accuracy error (%) | slow, -40 C, 1.0 V, RSEL 1 (stretch) | 2 | 1.31 | 0.81 | 0.05 | 2.92 | within 4% | 0 |
| Tempco (ppm/C) | tt, 1.08 V, RSEL 0 | 2 | 26.4 | 12.2 | 12.8 | 57.8 | at most 60 | 0 |
| Tempco (ppm/C), 39 of 40 samples | tt, 1.08 V, RSEL 1 | 2 | 26.5 | 12.4 | 12.6 | 57.6 | at most 60 | 0 |

With SEED=2 every power-up regulated too: 40 of 40 at slow and at slow_mos, at 1.08 and 1.0 V,
both ranges, the longest at 22.1 us (slow_mos, 1.0 V, RSEL 1). No tempco sample of either seed
exceeds 60 ppm/C, which meets the goal of 38 of 40 with both seeds (one sample of SEED=2 at RSEL 1
unrun). The accuracy's worst sample is within the goal of 3.5% with both seeds, but its sigma
with SEED=2 is 0.80-0.82%, just over the goal of 0.80%; with SEED=1 it is 0.68-0.70%, and CI's own
draw gives 0.78-0.79%. A sigma of 40 samples is uncertain by about 11%, and the budget's 0.69%
lies between the draws.

Every one of the 320 power-ups regulated with SEED=1, and the longest settled 22.0 us after the
ramp (slow_mos, 1.0 V, RSEL 1), within the goal of 35 us:

| Power-up | SEED=1: regulate | longest settling (us) |
|---|---|---|
| slow, 1.08 V, RSEL 0 / 1 | 40 / 40 | 12.1 / 13.7 |
| slow, 1.0 V, RSEL 0 / 1 | 40 / 40 | 12.6 / 14.8 |
| slow_mos, 1.08 V, RSEL 0 / 1 | 40 / 40 | 19.1 / 21.7 |
| slow_mos, 1.0 V, RSEL 0 / 1 | 40 / 40 | 19.9 / 22.0 |

Against the 9:72 core (commit 07b275c, the same seed, other draws since the netlist changed) the
tempco's sigma fell from 22.4 to 12.9 ppm/C and its worst sample from 94.9 to 58.8 ppm/C, and no
sample exceeds 60 ppm/C where five did. The accuracy's sigma fell from 0.88 to 0.68-0.70%, within
the goal of 0.80%, and its worst sample from 3.41% to 3.07%, within the goal of 3.5%. The sigma
agrees with the budget's 0.69% (`doc/core.md`). The tempco's sigma is below the budget's 20.8
ppm/C because the box method folds the slope: a sample's tempco is about |slope| plus the bow of
the nominal curve, and for a normal slope of sigma 20.8 that gives a sigma near 12.5 and a mean
near 17 plus the bow. The mean accuracy error of +1.3 to +1.4% is the slow corner's own shift,
which no array changes.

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
