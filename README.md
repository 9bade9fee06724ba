# meegap: a current-mode bandgap reference for IHP SG13G2

meegap delivers 0.600 V or 0.800 V (pin RSEL at 0 or 1) into a high-impedance load of up to
10 pF, from a 1.08-1.32 V core supply, over -40 to 125 C. It is a Banba core of npn13G2 diodes
at 1:8 with every resistor made of one rhigh unit, a pfet_lv mirror into a tapped rhigh string,
an error amplifier of complementary subthreshold pairs whose tails sum to one PTAT bias, the
bias generator slaved to the core, and a three-transistor start-up. The limits are those of the
meegap specification ("Binding rows"), locked in `signoff/meegap.limits.toml`.

## Block diagram

```
 VDD ──┬──────────────┬──────────────┬──────────────┬─────────────┐
       │              │              │              │             │
   mg_start      M1 (8 u) ─┤PB   M2 (8 u) ─┤PB   M3 (9 u) ─┤PB    M5 ─┤PB   mirror unit: two 4/8.7 um fingers
  MSA MSB MSC         │              │              │             │
       │ kick PB     MC1 ─┤VGC      MC2 ─┤VGC       VTOP ── MR ── VGC    MC5 ─┤VGC (1.25 × MR)
       ▼  S ──────────┼──────────────┼─── MSG ─ VGC  │      (MN6/MN7, self-cascoded, sink MR's I/8)
      PB ◀── mg_amp   ├─ R2a         R1             RS (20 rhigh units)
        OUT  │ ▲ ▲    │   Q1 25×     Q2 200× ─ R2b  ├─ 0.8 V tap ─ TG ─┐
             │ │ └─ INN = VA, INP = VB               └─ 0.6 V tap ─ TG ─┴─ VREF ─ Cload ≤ 10 pF
   mg_bias ──┘ └──── IBN: PTAT bias, Q3 on VA                RSEL ─ inv ─ TG gates
   S ──▶ mg_amp: MSF pulls VBF down during the kick
 VSS ──────────────────────────────────────────────────────────────────────────────────
```

Blocks, one a file: `spice/mg_core.spice` (core, mirror with its cascodes, string, RSEL switch),
`spice/mg_amp.spice`, `spice/mg_bias.spice`, `spice/mg_start.spice`, and `spice/meegap.spice`
(`meegap_open`, with the loop opened between the amplifier's output PBA and the mirror gates PB,
and `meegap`, which closes it, with the wire loads of the route from the amplifier to the core).
The core is drawn (`layout/mg_core.py`, 185 x 359 um, its npn array 17 x 17 units with Q1's
25 spread one to each 3 x 3 block); the amplifier, bias and start-up are schematics. The start-up node S also drives MSG in the core, which pulls the cascodes' gate VGC
down while the start-up kicks PB, and MSF in the amplifier, which readies its folded branches
for the bias to come. MC5 is 1.25 times as wide as MR, so a mirror in triode pulls VGC down
until it leaves triode: the reference has one regulating state, which every mismatch sample
reaches (`doc/core.md`). Every MOS lies inside the kit's model range (L up to 10 um, fingers up
to 10 um); longer devices are series stacks on one gate.

![mg_core layout](doc/mg_core_layout.png)

## Results

The worst value over each row's conditions at each corner (tt: 27 C, 1.2 V unless the row sweeps
them; slow: ss, res bcs, cap wcs, hbt wcs, 1.08 V, -40 C; fast: ff, res wcs, cap bcs, hbt bcs,
1.32 V, 125 C; each at -40/27/125 C and 1.08/1.32 V as the row asks). Source: *extracted core*
means the drawn `mg_core` extracted by Magic (C only, npn13G2 with `selft=0`) with the other
three blocks as schematics; *schematic (... alone)* means a block's own bench on its schematic.
Run A is `signoff run signoff/meegap.toml` and run B `signoff run signoff/mg_core.toml`, both
inside `.ci/run` on a clean clone started 2026-12-27 05:52 UTC (commit 448e5d8). Each run's
`spec/table.md` holds every value. The full table, with the curves and what was and wasn't run,
is in the datasheet, [`doc/datasheet.md`](doc/datasheet.md).

| Row | Limit | Unit | tt | slow | fast | Source | Run |
|---|---|---|---|---|---|---|---|
| Tempco, box method, -40 to 125 C | ≤ 60 | ppm/C | 15.52 | 53.27 | 52.26 | extracted core | A |
| Tempco, box method, -40 to 125 C (stretch) | ≤ 30 | ppm/C | 15.52 | 53.27 | 52.26 | extracted core | A |
| Accuracy: share of 40 samples within 4% of typical, 1.08 V, slow, -40 C | ≥ 0.95 | share of samples | — | 1 | — | extracted core | A |
| Accuracy at 1.0 V, slow, -40 C (stretch) | ≥ 0.95 | share of samples | — | 1 | — | extracted core | A |
| VREF at tt, 27 C, 1.2 V, RSEL = 0 | 0.595 .. 0.605 | V | 0.5986 | — | — | extracted core | A |
| VREF at tt, 27 C, 1.2 V, RSEL = 1 | 0.795 .. 0.805 | V | 0.7982 | — | — | extracted core | A |
| Lowest VREF over -40 to 125 C, RSEL = 0 (0.600 V less 4%) | ≥ 0.576 | V | 0.5979 | 0.6067 | 0.5887 | extracted core | A |
| Highest VREF over -40 to 125 C, RSEL = 0 (0.600 V plus 4%) | ≤ 0.624 | V | 0.5995 | 0.6119 | 0.5938 | extracted core | A |
| Lowest VREF over -40 to 125 C, RSEL = 1 (0.800 V less 4%) | ≥ 0.768 | V | 0.7973 | 0.8089 | 0.7849 | extracted core | A |
| Highest VREF over -40 to 125 C, RSEL = 1 (0.800 V plus 4%) | ≤ 0.832 | V | 0.7993 | 0.8159 | 0.7918 | extracted core | A |
| Line regulation, 1.08 to 1.32 V | ≤ 1 | %/V | 0.04971 | 0.03049 | 0.04334 | extracted core | A |
| PSRR at 1 kHz, 10 pF load | ≥ 45 | dB | 59.89 | 61.77 | 59.84 | extracted core | A |
| Supply current, settled after power-up | ≤ 30 | uA | 12.85 | — | — | extracted core | A |
| Phase margin of the whole reference loop | ≥ 50 | deg | 63.21 | 64.62 | 61.87 | extracted core | A |
| Start-up: settling within 1% after a 10 us supply ramp, 10 pF load | ≤ 50 | us | 14.81 | 12.95 | 26.76 | extracted core | A |
| Start-up ends in a degenerate state | ≤ 0 | count | 0 | 0 | 0 | extracted core | A |
| Model against transistors, Vref over temperature | ≤ 2 | mV | 0.8096 | 0.6805 | 0.8236 | model against extracted core | A |
| Committed model card against transistors, Vref over temperature | ≤ 2 | mV | 0.8096 | 0.6805 | 0.8236 | model card against extracted core | A |
| Start-up node S with bias flowing, highest over -40 to 125 C | ≤ 10 | mV | 5.051 | 3.444 | 6.945 | schematic (bias generator alone) | A |
| Start-up pull-down MSB's current into PB at 125 C (review F9) | ≤ 0.5 | nA | 0.005427 | 0.00244 | 0.01289 | extracted core | A |
| Start-up node S in regulation at 125 C (review F9) | ≤ 10 | mV | 1.224 | 0.8962 | 1.595 | extracted core | A |
| Amplifier DC gain, OUT at a core mirror unit's gate (where the loop holds PB) | ≥ 60 | dB | 65.64 | 67.3 | 62 | schematic (amplifier alone) | A |
| Amplifier DC gain, OUT at VDD - 0.295 V (PB's highest point, fast and hot) | ≥ 60 | dB | 60.71 | 60.97 | 60.19 | schematic (amplifier alone) | A |
| Amplifier Gm over CM 0.05-0.8 V against CM 0.6 V (review F3) | ≤ 30 | % | 11.2 | 10.84 | 11.41 | schematic (amplifier alone) | A |
| CM above which the nMOS pair carries 95% of the tail (review F3) | ≤ 0.32 | V | 0.255 | 0.2866 | 0.2248 | schematic (amplifier alone) | A |
| Amplifier systematic offset: within +-30 uV, so its change over the box is at most 60 uV | -30 .. 30 | uV | -17.83 .. 0.6837 | -16.95 .. -0.3311 | -21.94 .. 3.89 | schematic (amplifier alone) | A |
| Amplifier supply current besides Ibias, 27 C (the budget's share) | ≤ 5 | uA | 3.061 | — | — | schematic (amplifier alone) | A |
| Every mismatch sample regulates after power-up, 1.08 V, slow, -40 C | ≥ 1 | count | — | 1 | — | extracted core | A |
| Every mismatch sample regulates after power-up, 1.0 V, slow, -40 C | ≥ 1 | count | — | 1 | — | extracted core | A |
| Forced start from the cascode-held state, MR 4 mV strong: regulates | ≥ 1 | count | 1 | 1 | 1 | extracted core | A |
| Forced start from the cascode-held state, MR 4 mV strong: settling within 1% | ≤ 50 | us | 22.09 | 23.42 | 25.09 | extracted core | A |
| Tempco, box method, -40 to 125 C, whole reference on the extracted core | ≤ 60 | ppm/C | 15.27 | 53.03 | 52.05 | extracted core | B |

Every binding row is met, on the extracted core, and so is the stretch accuracy row at 1.0 V.
Every one of the 160 mismatch power-ups of the accuracy rows regulates (at 1.08 and 1.0 V), and
the forced start from the state in which the cascodes hold the current, with MR's threshold
4 mV nearer zero, regulates within 26 us at every corner; the circuit before, with MC5 as wide
as MR, stayed in that state at all three (`doc/characterisation.md`). The Verilog-A model
(`model/meegap.va`, `doc/model.md`) and the cards that ship it (`model/meegap_tt.mod`,
`meegap_slow.mod`, `meegap_fast.mod`) agree with the transistors within 0.83 mV at every corner
over temperature, and within 0.85 mV over the supply in the cards' own sweeps.
The stretch tempco (30 ppm/C) is missed at slow and fast. signoff prints these rows "on the
schematic", because three blocks are not drawn. PSRR and phase margin come from Newton's
operating point, from gmin or source stepping, or else from a settled transient operating point,
whose largest step is printed as `op_step_us` (`doc/benches.md`). The planted faults:

| Fault | Patch | Caught by |
|---|---|---|
| Compensation capacitor ten times too small | `tests/faults/cc_tenth.patch` | not caught: phase margin still 58-65 deg at all 36 points; a listed miss |
| MSC's gate on VSS, so the start-up never lets go | `tests/faults/msc_gate_vss.patch` | row `degenerate` at 23 of 24 points; the 24th stopped on 'timestep too small', so signoff counts no catch; a listed miss |
| One Q2 unit's emitter left unconnected in the layout | `tests/faults/q2_emitter_open.patch` | LVS of `signoff/mg_core.toml` |
| One of R1's nine parallel branches left out, schematic and layout alike | `tests/faults/r1_branch_open.patch` | row `tempco` |
| MC5 drawn as wide as MR, schematic and layout alike | `tests/faults/mc5_as_mr.patch` | row `cascode_state` |

Figures without a row (the startup and accuracy benches of run A; the corner runs and `make mc`,
whose runs are in `doc/characterisation.md`):

| Figure | tt | slow | fast | Source | Run |
|---|---|---|---|---|---|
| Peak VREF at power-up, 10 us ramp (0.8 V range) | 1.267 V | 1.273 V | 1.142 V | extracted core | A |
| Time above 1.1 × nominal after the ramp starts (0.8 V range) | 6.10 us | 6.90 us | 4.51 us | extracted core | A |
| Least VSD - VDsat of M1-M3 at 1.08 V | 108.4 mV | 78.3 mV | 129.1 mV | schematic | `signoff sim char/corners.toml headroom`, 2026-12-26, on commit 2241764 |
| Accuracy, 40 samples at 1.08 V, -40 C: mean, sigma, worst error (RSEL 0 / 1) | | +1.42 / +1.40%, 0.78 / 0.79%, +2.85 / +2.96% | | extracted core | A |
| Power-ups of 40 samples at slow_mos, -40 C, 1.08 and 1.0 V, both ranges: regulating, longest settling | | 160 of 160, 22.0 us (SEED=1); 160 of 160, 22.1 us (SEED=2) | | extracted core | `make mc`, 2026-12-26 |
| Tempco of 40 samples at tt, 1.08 V: mean, sigma, worst (SEED=1; SEED=2, 79 of 80 runs) | 23.5, 12.9, 58.8; 26.5, 12.4, 57.8 ppm/C | | | extracted core | `make mc`, 2026-12-26 |

The mirror is sized between two bounds: its headroom at 1.08 V and 125 C, and PB's distance
from VDD at 1.32 V and 125 C, where the amplifier must keep 60 dB. The bounds do not overlap,
so the headroom is 78.3 mV at slow, 125 C, short of the 80 mV aimed for. MC5's extra width, which
gives the reference one regulating state, costs PSRR hot at 1.08 V (`doc/core.md`). The tempco is
at most 53.1 ppm/C at the five corners on the schematics, against a goal of 48; what is left is
the spread of VBE over the passive and npn corners, as the runs with swapped corners show. Both
are listed in `signoff/pending` with their attempts. The npn13G2 draws 10% of IS mismatch for
each instance, so the core's Q1 and Q2 are 25 and 200 units, spread over a 15 x 15 array: over
40 mismatch samples on the extracted core the tempco's worst is 58.8 ppm/C (SEED=1) and 57.8
ppm/C (SEED=2), none over 60, and the accuracy's sigma is 0.68-0.82% over the draws. The mismatch budget in `doc/core.md` names the
terms that are left. Cold, in the 0.8 V range, VREF rises towards the supply at power-up for
about 7 us, while the start-up holds PB low until the bias flows. No row of the specification
bounds it.

VREF against temperature and against supply at each corner, drawn by `make plots`
(`meegap/plots.py`) from run A:

![VREF against temperature](doc/vref_vs_temp.png)
![VREF against supply](doc/vref_vs_vdd.png)

## Use

    make typ     # both ranges at tt, 27 C, 1.2 V: VREF, supply current, loop gain, phase margin
    make test    # pytest, then signoff run on every configuration in signoff/
    make layout  # build/gds/mg_core.gds and doc/mg_core_layout.png from layout/mg_core.py
    make lvs     # DRC and LVS of the drawn core
    make pex     # the drawn core's netlist with selft=0, then every bench at CORNER on it
    make model CORNER=tt   # the Verilog-A model's card for a corner, with its dense sweeps
    make datasheet         # doc/datasheet.md and its curves from the last signoff runs

Also `make corners CORNER=tt|slow|fast|slow_mos|fast_mos` (the amplifier's, bias generator's and
start-up's own benches, `core_tc`, tempco, line, PSRR, the loop, the model row and the mirror's
headroom at one of the five corners of `char/corners.toml`, over -40..125 C and 1.08..1.32 V, on
the schematics), `make swaps` (the reference's tempco with the MOS and passive corners swapped
one at a time, `char/swaps.toml`), `make startup-ramps` (1 us and 1 ms ramps and a 10 us ramp
that pauses for 20 us at 0.8 V, at tt, slow and fast), `make mc SEED=1` (the accuracy row's 40
mismatch samples at 1.08 V and 1.0 V, the power-up of 40 samples at slow_mos, -40 C, and the
tempco and line of 40 samples at tt, 1.08 V, all on the extracted core (`char/mc.toml`); one table
of spreads and one of how many samples regulate and how long they take, and `doc/mc_seedN.csv`
for the datasheet), `make budget` (the mismatch budget, `doc/core.md`) and `make amp`. Their
results are in `doc/characterisation.md`. CI is `.ci/run`: it installs what it uses, builds the
core's GDS and netlist, runs `make test`, then `make datasheet` on the runs it made, and prints
`signoff/pending`, with the time of each stage (`== pytest took N s`, one line for each signoff
configuration) and the total. On a clean clone with an empty HOME, on a machine with 8 cores, the
run started 2026-12-27 05:52 UTC (commit 448e5d8), with the machine to itself, took 1501 s
(25.0 min; pytest 15 s, signoff/meegap.toml 1472 s, of which spec 834 s and faults 637 s, and
signoff/mg_core.toml 251 s side by side). That run is the one the figures above come from.

## Sign-off

The project needs `signoff`, the workplace's sign-off command (on this machine; it is not part
of this repository), and KLayout, Magic and netgen for the drawn core. Every figure above comes
from a `signoff` run, and only its last line SIGNOFF PASS is a sign-off. The run of
`signoff/meegap.toml` ends SIGNOFF OPEN, because the compensation and start-up faults are listed
misses; what fails is on `signoff/pending`, each row with its reason. `signoff/mg_core.toml` ends
SIGNOFF PASS.

Also needed: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (its OSDI models),
OpenVAF for the Verilog-A model, Python 3 with the packages of `requirements.txt`.

## Where to read on

- `doc/datasheet.md`: the datasheet, generated by `make datasheet` from the last signoff runs.
- `doc/model.md`: the Verilog-A model (`model/meegap.va`), its fit and its cards.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/design_review.rst`: every review case, its severity, fix and the test or run that covers it.
- `doc/benches.md`: how the benches reach their operating points and what they measure.
- `doc/core.md`: the core, its floorplan and its sign-off.
- `doc/blocks.md`: the amplifier, the bias generator and the start-up.
- `doc/characterisation.md`: the corner, ramp and mismatch runs outside CI, failures included.
- `meegap/`: the measurement code (raw reader, box tempco, line, PSRR, Tian's loop probe,
  settling and the degenerate verdict, the accuracy and power-on command benches); `tests/`.
- `benches/`: the plain ngspice decks; `signoff/meegap.toml`: benches, project rows, faults;
  `signoff/mg_core.toml`: the drawn core.
