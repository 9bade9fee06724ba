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
and `meegap`, which closes it, with the wire loads of the route from the amplifier to the core).
The core is drawn (`layout/mg_core.py`, 174 x 258 um); the amplifier, bias and start-up are
schematics.

![mg_core layout](doc/mg_core_layout.png)

## Results

The worst value over each row's conditions at each corner (tt: 27 C, 1.2 V unless the row sweeps
them; slow: ss, res bcs, cap wcs, hbt wcs, 1.08 V, -40 C; fast: ff, res wcs, cap bcs, hbt bcs,
1.32 V, 125 C; each at -40/27/125 C and 1.08/1.32 V as the row asks). Source: *extracted core*
means the drawn `mg_core` extracted by Magic (C only, npn13G2 with `selft=0`) with the other
three blocks as schematics; *schematic* means every block a schematic. Run A is `signoff run
signoff/meegap.toml` and run B `signoff run signoff/mg_core.toml`, both inside `.ci/run` on a
clean clone, RUN_DATE (commit RUN_COMMIT); each run's `spec/table.md` holds every value.

| Row | Limit | Unit | tt | slow | fast | Source | Run |
|---|---|---|---|---|---|---|---|
ROWS

Every binding row is met, on the extracted core, except the model row, which is not built. The
stretch tempco (30 ppm/C) is missed at slow and fast. signoff prints these rows "on the
schematic", because three blocks are not drawn. At slow, 125 C, Newton's method does not
converge from the power-on state, so PSRR and phase margin there come from a settled transient
operating point of 30-100 us steps (`doc/benches.md`). The planted faults:

| Fault | Patch | Caught by |
|---|---|---|
| Compensation capacitor ten times too small | `tests/faults/cc_tenth.patch` | not caught: phase margin still 59-75 deg, a listed miss |
| MSC's gate on VSS, so the start-up never lets go | `tests/faults/msc_gate_vss.patch` | row `degenerate` |
| One Q2 unit's emitter left unconnected in the layout | `tests/faults/q2_emitter_open.patch` | LVS of `signoff/mg_core.toml` |

Figures without a row (same runs, startup and tempco benches; characterisation runs in
`doc/characterisation.md`):

| Figure | tt | slow | fast | Source | Run |
|---|---|---|---|---|---|
PEAKS
| Accuracy samples: mean, sigma, worst error | | +1.5%, 0.9%, +3.75% | | extracted core | `make mc SEED=1`, 2026-12-25 |
| Tempco of 40 samples at tt, 1.08 V: mean, sigma, worst | 32.4, 19.7, 87.9 ppm/C | | | schematic | `make mc SEED=1`, 2026-12-25 |
| Line of 40 samples at tt, 1.08 V: worst | 0.051 %/V | | | schematic | `make mc SEED=1`, 2026-12-25 |

Cold, in the 0.8 V range, VREF rises to the supply for about 20 us at power-up, while MSB holds
PB at 0 V until the bias flows. No row of the specification bounds it. Over mismatch the tempco
exceeds 60 ppm/C in 3 of 40 samples in each range: the npn13G2 draws 10% IS mismatch for each
instance, which tilts ΔVBE. This is listed in `signoff/pending`.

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

Also `make corners CORNER=tt|slow|fast|slow_mos|fast_mos` (the amplifier's, bias generator's and
start-up's own benches, `core_tc`, tempco and line at one of the five corners of
`char/corners.toml`, over -40..125 C and 1.08..1.32 V), `make startup-ramps` (1 us and 1 ms
ramps and a 10 us ramp that pauses for 20 us at 0.8 V, at tt, slow and fast), `make mc SEED=1`
(the accuracy row's 40 mismatch samples, then tempco and line of 40 samples at tt, 1.08 V, in
one table) and `make amp`. Their results are in `doc/characterisation.md`. CI is `.ci/run`: it
installs what it uses, builds the core's GDS and netlist, runs `make test` and prints
`signoff/pending`. On a clean clone with an empty HOME it took CI_TIME on 8 cores, RUN_DATE
(commit RUN_COMMIT).

## Sign-off

The project needs `signoff`, the workplace's sign-off command (on this machine; it is not part
of this repository), and KLayout, Magic and netgen for the drawn core. Every figure above comes
from a `signoff` run, and only its last line SIGNOFF PASS is a sign-off. Until the model is
built, the run of `signoff/meegap.toml` ends SIGNOFF OPEN: what fails is on `signoff/pending`,
each row with its reason.

Also needed: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (its OSDI models),
Python 3 with the packages of `requirements.txt`.

## Where to read on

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
