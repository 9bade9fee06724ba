# meegap: a current-mode bandgap reference for IHP SG13G2

meegap delivers 0.600 V or 0.800 V (pin RSEL at 0 or 1) into a high-impedance load of up to
10 pF, from a 1.08-1.32 V core supply, over -40 to 125 C. It is a Banba core of npn13G2 diodes
at 1:8 with every resistor made of one rhigh unit, a pfet_lv mirror into a tapped rhigh string,
an error amplifier of complementary subthreshold pairs whose tails sum to one PTAT bias, the
bias generator slaved to the core, and a three-transistor start-up. The limits are those of the
meegap specification (`../shared/specification.md`, locked in `signoff/meegap.limits.toml`); the
plan is `../shared/architecture.md`.

This release is the first cut of issue 2: every block as transistors, schematics only (no
layout yet), every transistor row of the specification run at every corner.

## Block diagram

```
 VDD ──┬──────────────┬──────────────┬──────────────┬─────────────┐
       │              │              │              │             │
   mg_start      M1 (8 u) ─┤PB   M2 (8 u) ─┤PB   M3 (9 u) ─┤PB    M5 ─┤PB   mirror units 3/9 um
  MSA MSB MSC         │              │              │             │
       │ kick PB     MC1 ─┤VGC      MC2 ─┤VGC       VTOP ── MR ── VGC     cascodes hold D1, D2 at VTOP
       ▼              │VA            │VB            │      (MN6/MN7 sink MR's I/8)
      PB ◀── mg_amp   ├─ R2a         R1             RS (20 rhigh units)
        OUT  │ ▲ ▲    │   Q1 9×      Q2 72× ─ R2b   ├─ 0.8 V tap ─ TG ─┐
             │ │ └─ INN = VA, INP = VB               └─ 0.6 V tap ─ TG ─┴─ VREF ─ Cload ≤ 10 pF
   mg_bias ──┘ └──── IBN: PTAT bias, Q3 on VA                RSEL ─ inv ─ TG gates
 VSS ──────────────────────────────────────────────────────────────────────────────────
```

Blocks, one a file: `spice/mg_core.spice` (core, mirror with its cascodes, string, RSEL switch),
`spice/mg_amp.spice`, `spice/mg_bias.spice`, `spice/mg_start.spice`, and `spice/meegap.spice`
(`meegap_open`, with the loop opened between the amplifier's output PBA and the mirror gates PB,
and `meegap`, which closes it; wire loads on PB, VA and VB until the core is drawn).

## Results

Schematic figures (kind models, no layout), the worst value over each row's conditions at each
corner (tt: 27 C, 1.2 V unless the row sweeps them; slow: ss, res bcs, hbt wcs; fast: ff, res
wcs, hbt bcs; each at -40/27/125 C and 1.08/1.32 V as the row asks). Run:
`signoff run signoff/meegap.toml`, 2026-12-25, commit "poweron: Newton, else coarse transient
ops ..." plus `signoff/pending` (the run's `spec/table.md` holds every value).

| Row | Limit | Unit | tt | slow | fast |
|---|---|---|---|---|---|
| Tempco, box, -40..125 C | ≤ 60 | ppm/C | 16.13 | 37.81 | 48.38 |
| Tempco (stretch, gates nothing) | ≤ 30 | ppm/C | 16.13 | 37.81 | 48.38 |
| Accuracy: share of 40 samples within 4% of typical, 1.08 V, -40 C | ≥ 0.95 | share | (slow only) | 1 (40 of 40, both ranges) | (slow only) |
| Accuracy at 1.0 V (stretch) | ≥ 0.95 | share | (slow only) | 1 (40 of 40, both ranges) | (slow only) |
| Line regulation | ≤ 1 | %/V | 0.07167 | 0.0407 | 0.06633 |
| PSRR at 1 kHz | ≥ 45 | dB | 51.98 | 55.91 | 53.77 |
| Supply current | ≤ 30 | uA | 12.94 | (tt only) | (tt only) |
| Phase margin | ≥ 50 | deg | 71.54 | 73.71 | 69.44 |
| Start-up settling | ≤ 50 | us | 28.2 | 27.05 | 29.07 |
| Degenerate end state | ≤ 0 | count | 0 | 0 | 0 |
| VREF, RSEL 0 (project row) | 0.595 .. 0.605 | V | 0.6004 | (tt only) | (tt only) |
| VREF, RSEL 1 (project row) | 0.795 .. 0.805 | V | 0.8005 | (tt only) | (tt only) |
| MSB leakage at 125 C (F9) | ≤ 0.5 | nA | 0.005544 | 0.002472 | 0.01329 |
| V(S) at 125 C (F9) | ≤ 10 | mV | 2.551 | 1.82 | 3.383 |
| Amplifier gain | ≥ 60 | dB | 69.26 | 69.8 | 68.14 |
| Amplifier gain, OUT at VDD-0.37 V | ≥ 60 | dB | 61.5 | 61.59 | 61.07 |
| Amplifier Gm spread (F3) | ≤ 30 | % | 13.02 | 13.58 | 13.87 |
| Pair handover CM (F3) | ≤ 0.32 | V | 0.255 | 0.2866 | 0.2248 |
| Amplifier offset | -30 .. 30 | uV | -2.044 .. 5.477 | 2.281 .. 17.46 | -8.16 .. -5.068 |
| Amplifier current | ≤ 5 | uA | 3.324 | (tt only) | (tt only) |
| Model against transistors | ≤ 2 | mV | not built | not built | not built |

Every binding row is met on the schematics except the model row, which is not built. The
stretch tempco (30 ppm/C) is missed at slow and fast. At slow, 125 C, Newton's method does not
converge from the power-on state, so PSRR and phase margin there come from a settled transient
operating point of 30-100 us steps (`meegap/poweron.py`; printed as `op_step_us`). The planted
compensation fault (`tests/faults/cc_tenth.patch`) is not caught by the phase-margin row: a
listed miss. At tt, 27 C, 1.2 V the loop gain is 66.4 dB, the unity-gain frequency 0.24 MHz and the phase
margin 74 deg in both ranges (`make typ`, loop bench).

VREF against temperature and against supply at each corner, drawn by `make plots`
(`meegap/plots.py`) from the same signoff run:

![VREF against temperature](doc/vref_vs_temp.png)
![VREF against supply](doc/vref_vs_vdd.png)

Not built yet, and listed in `signoff/pending`: the model row, the drawn core and every
extracted row, the layout fault and a second circuit fault, start-up at other ramps, per-sample
tempco and line, corners with aligned passive shifts, `make layout/lvs/pex/model/datasheet`.

## Use

    make typ     # both ranges at tt, 27 C, 1.2 V: VREF, supply current, loop gain, phase margin
    make test    # pytest, then signoff run on every configuration in signoff/

Also `make corners CORNER=slow|tt|fast` (every bench at one corner over each row's supplies and
temperatures), `make mc SEED=1` (the accuracy row's 40 mismatch samples) and `make amp`. CI is
`.ci/run`: it installs what it uses, runs `make test` and prints `signoff/pending`. On a clean
clone with an empty HOME it took 772 s (12.9 min) on 8 cores, 2026-12-25 (commit 109b9ef).

## Sign-off

The project needs `signoff`, the workplace's sign-off command (on this machine; it is not part
of this repository). Every figure above comes from a `signoff` run, and only its last line
SIGNOFF PASS is a sign-off. Until the model, the layout and the extracted rows are built, the
run ends SIGNOFF OPEN: what fails is on `signoff/pending`, each row with its reason.

Also needed: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (its OSDI models),
Python 3 with the packages of `requirements.txt`.

## Where to read on

- `doc/failures.md`: each design failure met, with its cause and fix.
- `docs/review.md`: the review table (design review F1-F11, second review cases 1-3).
- `doc/design_review.rst`: the second review's cases as they held for the plan.
- `meegap/`: the measurement code (raw reader, box tempco, line, PSRR, Tian's loop probe,
  settling and the degenerate verdict, the accuracy and power-on command benches); `tests/`.
- `benches/`: the plain ngspice decks; `signoff/meegap.toml`: benches, project rows, faults.
