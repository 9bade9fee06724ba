# Verilog-A model

`model/meegap.va` is a behavioural model of meegap with the IP's pins (VDD, VSS, RSEL, VREF),
for system simulations that can't afford the transistors. It is written as the core's own
equation, so each parameter is a term of the circuit that can be simulated on its own:

    VREF = tap · k31(T) · (RS/R2) · [VBE1(T) + (R2/R1) · (ΔVBE(T) + Vos(T))]
    VBE1(T) = VG0 - (VG0 - VBE0) · T/T0 - (η - x) · VT · ln(T/T0)

| Term | Meaning | Form in the model | Parameters |
|---|---|---|---|
| VBE1 | Q1's base-emitter voltage at the loop's current, Q3's base current included | as above, T0 = 300.15 K | `vg0`, `vbe0`, `eta_x`, `t0` |
| ΔVBE | VA less Q2's emitter node, across R1 | VT · (dv0 + dv1·ΔT + dv2·ΔT²) | `dv0`, `dv1`, `dv2` |
| k31 | the string's current over M1's | k0 · (1 + k1·ΔT + k2·ΔT²) | `k0`, `k1`, `k2` |
| Vos | VB - VA held by the amplifier in the loop | vos0 + vos1·ΔT + vos2·ΔT² | `vos0`, `vos1`, `vos2` |
| R2/R1, RS/R2 | resistor ratios, from the unit counts (25.5/3.22 and 20/25.5) | constants | `r21`, `rs2` |
| tap | the 0.6 V tap's share of the string (15 of 20 units), or 1 | set by RSEL at VDD/2 | `tap0` |

ΔT is T - T0. The derivation is short. With VB = VA + Vos and equal mirror currents I into
both branches, branch B carries I = VB/R2 + (VB - VBE2)/R1, which is
(1/R2) · [VBE1 + Vos + (R2/R1)(ΔVBE + Vos)]. The lone Vos outside the bracket is dropped: at
tens of uV it moves VREF by under 0.05 mV. M3 and its cascode copy k31 · I into the string,
so VTOP = k31 · I · RS, and the tap takes 15/20 of it or all of it. Q3's base current is drawn
from node A, so VBE1 and ΔVBE are taken with Q3 attached, and I is the same current in both.

VREF is driven through the tap's own resistance plus a transmission gate (`rs` · tap + `ron`),
so a load capacitor sees the right time constant once the part regulates. Below `vdd_on`
(0.9 V) the output falls smoothly to 0 V, and the supply draws `idd`, the transistors' current
at 25 C. The model holds no start-up transient, no line or PSRR, no noise and no mismatch.

## Fitting

`python3 -m meegap.model` is the `model` command bench of `signoff/meegap.toml`. It runs at the
corner's models and supply, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and takes each
term from a block deck, every temperature from -40 to 125 C in 5 C steps in an ngspice run of
its own (`doc/failures.md`, entry 28):

1. Groups: Q1 (25 units), Q2 (200 units), R1, R2a and R2b, with `mg_bias` attached at VA for Q3.
   One swept current feeds both branches, and the loop's solution is the current at which
   VB = VA. It gives VBE1, ΔVBE and the branch current I.
2. Mirror: M1, M2, M3, M5, the cascodes with their bias and the RS string, with VA and VB held
   at VBE1. PB is swept and the point where M1 carries I gives PB, k31 and the mirror's gate
   current.
3. Amplifier: `mg_amp` with `mg_bias` and `mg_start`, INN at VBE1 and its output led to PB
   through a weak feedback, loaded with the mirror's gate current. INP - INN is Vos.

The instances of the core's groups are read from `spice/mg_core.spice`, which LVS matches to
the drawn core. The extraction adds only capacitance, which no DC figure sees. VBE1 is fitted
by least squares in its three parameters, and the three quadratics likewise. The bench then
compiles `model/meegap.va` with OpenVAF and runs the model and the whole reference (the
extracted core with the other blocks' schematics, one power-on operating point a temperature,
as the `tempco` bench does) over the same temperatures, and prints `err_mv`, the largest
difference. The `model` row holds it to 2 mV at tt, slow and fast in both ranges.

`signoff/meegap.toml` runs the bench as `python3 -m meegap.model --cards model`: it then also
runs the committed card of the corner, `model/meegap_CORNER.mod`, included in a deck as a user
includes it, over the same temperatures, and prints `card_err_mv`, its largest difference from
the same transistor runs (`card_curve.csv` in the run folder holds both curves). The project row
`model_card` holds it to 2 mV at tt, slow and fast in both ranges, so a card that no longer
matches the circuit fails CI.

## Results

The committed cards (`make model CORNER=tt`, `slow` and `fast`, 2026-12-27, on the 25:200 core;
each card's `* run:` line names its commit) give, at the corner's supply over -40 to 125 C, a
largest error of 0.630, 0.525 and 0.656 mV at tt, slow and fast in the 0.6 V range and 0.810,
0.681 and 0.824 mV in the 0.8 V range, the same at 1 C steps as at 5 C, and at most 0.85 mV
over the supply (1.08 to 1.32 V in 10 mV steps at -40, 27 and 125 C). Up to 105 C the error
stays under 0.4 mV (0.63 mV at fast); its largest part lies at 125 C, where the transistors'
VREF turns up more steeply than the model's quadratic terms follow and the model reads 0.7 to
0.8 mV low. The model's tempco differs from the transistors' by up to 6.9 ppm/C (slow: 45.8
against 52.6 ppm/C; tt: 14.3 against 15.3; fast: 52.5 against 52.2).

Rows `model` and `model_card` in `.ci/run` on a clean clone (started 2026-12-27 05:52 UTC,
commit 448e5d8) gave the same figures, as each card holds its corner's fit: 0.630, 0.525 and
0.656 mV in the 0.6 V range and 0.810, 0.681 and 0.824 mV in the 0.8 V range, at tt, slow and
fast.

Left out: the model has no mismatch, so it carries no Monte Carlo yield; the accuracy row's 40
samples and `make mc` on the transistors stand for it (`doc/characterisation.md`). There are
cards for tt, slow and fast only, the lock's corners; the crossings slow_mos and fast_mos of
`make corners` run the fit (row `model`) but have no card, so row `model_card` is not run there.

## Model cards

`make model CORNER=tt` (or `slow`, `fast`) runs the bench in both ranges and writes
`model/meegap_CORNER.mod`, a `.model` card for the OSDI device, generated and marked so. The
card also carries what is too long for CI, a dense sweep of the transistors and the model at
that corner: -40 to 125 C in 1 C steps at the corner's supply, and 1.08 to 1.32 V in 10 mV
steps at -40, 27 and 125 C, both ranges. Its `* figure` lines hold the results, and its
`* run:` line names the command, date and commit that made it; that commit is marked `-dirty`
when any tracked file differs from it, another corner's fresh card included, so commit each card
before the next corner's is written. A change of the circuit that moves VREF more than 2 mV from
a card fails row `model_card` until that card is written again.

Use in a deck:

    .include model/meegap_tt.mod
    .control
    pre_osdi meegap.osdi
    .endc
    n1 vdd 0 rsel vref meegap_tt

with `meegap.osdi` compiled by `openvaf model/meegap.va -o meegap.osdi`.
