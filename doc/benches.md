# Testbenches

Every bench simulates the whole reference, `meegap` or `meegap_open` of `spice/meegap.spice`,
with 10 pF on VREF and RSEL at a CMOS level of VDD. signoff supplies the models, `.temp`, the
seed and the cells, and substitutes `{vdd}` and `{rsel}`. Each deck writes binary raw files
into its run folder and `python3 -m meegap.post BENCH` turns them into `name = number` lines.
A figure that can't be judged (a missing vector, a failed measure, an implausible state) makes
post exit 1 with a one-line reason, so the row fails instead of passing on a stale number.

## Why no DC sweeps

The reference has more than one DC solution, and Newton's method from ngspice's own guess can
fail or land on the wrong one. A failed operating point then silently turns into a transient
one. We therefore take every operating point from a 60 us power-on transient with no Newton
start (`optran 0 0 0 500n 60u 0`), which lands on the state the part powers up into. VREF after
60 us differs from VREF after 100 us by at most 4.7 uV (fast, -40 C, 1.32 V), and after 100 us
it is the same as after 1 ms (`doc/failures.md`, entries 11 and 48); the bias bench keeps
200 us. The transient takes steps of 500 ns, and ngspice cuts them where the start is steep. Against
100 ns steps VREF moved by at most 0.91 uV (1 us steps) and a tempco run took a third less time;
1 us steps stopped at one point of the 25:200 core (`doc/failures.md`, entries 49 and 54). Every
configuration names KLU as the linear solver, but the decks where KLU failed name the sparse
solver after the header.

Two sweeps are written as loops for this reason. `tempco` runs one power-on op a temperature
(`option temp` in a `foreach`), because a `dc temp` sweep in this ngspice, without HSPICE
compatibility mode, leaves the npn13G2 (VBIC) partly at the sweep's first temperature. `line`
runs one power-on op a supply, because Newton from the previous point fails at some supplies
(tt, -40 C, RSEL 1) and the fallback then starts from the time-stepped state.

## Benches

| Bench | Deck or command | Stimulus | Figures |
|---|---|---|---|
| `idd` | `benches/idd.sp` | VDD ramps 0 to `{vdd}` in 10 us, 90 us transient | mean I(VDD) and VREF over the last 10 us |
| `tempco` | `benches/tempco.sp` | -40..125 C in 5 C steps | box-method tempco, V(S) and MSB's current at 125 C |
| `line` | `benches/line.sp` | 1.08..1.32 V in 20 mV steps | box-method line regulation |
| `psrr` | `python3 -m meegap.poweron psrr benches/psrr.sp` | 1 V AC on VDD, 10 Hz..100 MHz | PSRR at 1 kHz and at the lowest frequency |
| `loop` | `python3 -m meegap.poweron loop benches/loop.sp` | Tian probe between PBA and PB | phase margin, DC loop gain, unity-gain frequency |
| `startup` | `benches/startup.sp` | VDD ramp from 0 V (`ramp_us`, `pause_v`, `pause_us`; 10 us by default) | settling time, degenerate flag, peak VREF, time above 1.1 × nominal |
| `accuracy` | `python3 -m meegap.accuracy` | one mismatch sample, powered up | VREF against the typical VREF; whether the sample regulates, and its settling time |
| `cascode_state` | `python3 -m meegap.cascode_state` | the whole reference started from the cascode-held state, MR 4 mV strong | settling time from the release; whether it regulates at the end |
| `model` | `python3 -m meegap.model` | block decks and the whole reference, -40..125 C in 5 C steps, at the corner's supply | largest difference between the Verilog-A model's VREF and the transistors' (`doc/model.md`) |
| `bias` | `benches/bias.sp` | VA from nine npn13G2 fed VT ln 8 / R1, -40..125 C | Ibias, BUP, V(S), the block's current |
| `amp` | `benches/amp.sp` | the amplifier alone | gain, Gm spread, pair handover, offset, current |

The box-method figures are (Vmax - Vmin) / (Vnom · span), in ppm/C for temperature and in %/V
for supply, with Vnom the range's nominal 0.600 V or 0.800 V.

## Plausibility

Every bench that reads a settled state checks it before any figure is taken. VREF must lie
within ±10% of nominal and PB between 0.05 V and VDD - 0.15 V at every point, and the loop's
DC return ratio must be at least 20 dB. Without this a dead or latched reference could produce
a small, passing tempco or PSRR. The startup bench is the exception: a power-on `.op` that does
not regulate gives degenerate = 1 with its reason, since it is itself a power-up result.

## Loop gain

The loop of `meegap_open` is broken at one wire, from the amplifier's output (PBA) to the mirror
gates (PB). Every loop of the reference closes through it. `benches/tian_probe.inc` inserts
Tian's two-injection probe there (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving
for small-signal stability", IEEE Circuits and Devices 17(1), 2001): a 0 V source `vtian` from
PB to PBA and a 0 A source `itian` from PB to ground, so the operating point is that of the
closed reference. Two AC runs over 0.1 Hz..1 GHz, 50 points a decade, inject 1 V in `vtian`
and then 1 A in `itian`. With v1, v2 = v(pb) and i1, i2 = -i(vtian) of the two runs,

    D = 2 (i1 v2 - v1 i2) + v1 + i2,    T = D / (1 - D)

and T is the return ratio, large and positive at DC for a stable negative-feedback loop. The
phase margin is 180 + phase(T) at |T| = 1, with the phase unwrapped from DC. The lowest point
stands for DC, which holds while the dominant pole at PB lies well above 0.1 Hz. The sign
conventions are tested on a synthetic two-pole loop (`tests/test_loop_ngspice.py`).

## Small-signal runs from the power-on state

A transient operating point is the right state, but the small-signal terms that it leaves in
the npn13G2 instances belong to its last time step, not to DC. An `.ac` run after it was off by
up to a factor of 8 at low frequency. `python3 -m meegap.poweron` therefore runs `psrr` and
`loop` twice in the run folder:

1. `BENCH_start.sp`, the deck's circuit with the 60 us power-on transient as its operating
   point, writing every node voltage.
2. `BENCH_run.sp`, the deck with a `.nodeset` on every node at its power-on value and its
   optran line replaced by `optran 1 1 1 30u 5m 0`. Newton's method runs first, then gmin and
   source stepping, then a transient op of 30 us steps. A transient op straight after a failed
   Newton starts from Newton's last iterate and wandered for a quarter of an hour at slow, 125 C,
   1.32 V (`doc/failures.md`, entry 39); after the stepping it settles in seconds, and at slow,
   125 C the stepping itself finds the operating point on the extracted core.

A failed Newton can leave NaN in the node voltages, so where that transient stops on "timestep
too small" the run is repeated with the transient op alone at 30 us steps, then at 10 us and at
3 us steps.
At tt, 125 C, 1.08 V, RSEL 1 the PSRR against Newton's 51.980 dB was 51.969 dB (100 us steps),
51.949 dB (30 us) and 51.475 dB (10 us). We no longer start at 100 us, because on the
extracted core those runs stopped on "timestep too small" only after 2-4 minutes, where the
30 us runs took 5 s (`.ci/run`, 2026-12-25). Each analysis of a deck finds its own operating
point (three in the loop deck, the op and two ac runs), so the decks `set strict_errorhandling`
and ngspice ends a run at its first failed op instead of repeating the whole fallback in each
analysis (`doc/failures.md`, entry 31). Every run's op must land within
50 uV of the power-on state on VREF and PB, else the bench fails. The command prints post's
figures and `op_step_us` (0 for Newton's operating points, else the largest transient step).

## Accuracy

signoff runs `python3 -m meegap.accuracy` once for each mismatch sample at the row's corner. It
writes two decks, each the whole reference with VDD ramped from 0 V in 10 us and 70 us to
settle: the 50 us in which a sample must settle and the 20 us over which it must then be flat.
`accuracy_sample.sp` uses the header as given (the sample at the row's corner, supply and
temperature). `accuracy_typ.sp` swaps the header's `.lib` sections for the kit's typical ones
without mismatch, at 27 C and 1.2 V. Both save VREF, VDD, VA, VB, VTOP and S.

Each run is first judged on whether it regulates. It does when VREF settles within 1% by 50 us
after the ramp and, at the end, VREF lies within 10% of nominal, |VB - VA| is under 3 mV, VDD -
VTOP is at least 0.1 V (the mirror out of triode) and S is at most 50 mV. A sample can settle
flat in a state that is not regulation: in the cascode-held state VREF sat flat at 0.806 V in the
0.6 V range, which a flatness test alone would have read as a settled value and counted as one
of the two misses that the accuracy row allows. A sample that does not regulate is a dead part:
it prints `regulates = 0` with its reasons, and `in_band = 0`. The rows `regulates` and
`regulates_1v0` require every sample to regulate, at 1.08 V and at 1.0 V, from the same runs as
the accuracy rows (signoff runs each sample once for all the rows that share its conditions).

The bench prints `in_band` (1 when a regulating sample lies within 4% of the typical VREF),
`regulates`, `settle_us`, `vref_v`, `vref_typ_v` and `err_pct`. It exits 1 when ngspice fails,
VREF lies outside the supply, a regulating sample moves more than 0.1% over the last 20 us, or
the typical run does not regulate.

## The cascode-held state

`python3 -m meegap.cascode_state` starts the whole reference from the state in which the mirror
sits in triode and the cascodes set the current (`doc/core.md`). Initial conditions put VTOP,
D1, D2 and D5 10 mV under VDD, PB at 0.3 V, VGC 0.44 V under VDD and S at 0 V, and MR's
threshold is moved 4 mV nearer zero with `alter` on its PSP instance, found in the netlist by its
nodes (the pfet_lv with its gate on VGC between VTOP and VGC), so the same bench runs on the
schematic and on the extracted core. The deck reads the threshold back and the bench checks that
the run starts at the initial conditions. Without an imbalance the old circuit left the state
by itself, so a mismatch sample that stayed in it could not be replayed by number: a changed
netlist redraws every sample, since ngspice hands out the draws in netlist order. The fixed 4 mV
(about 3.5 sigma of MR against MC5 and MN6 against MN7) held the old circuit in the state for
100 us at every corner at -40 C, 1.08 V.

The operating point under the initial conditions needs up to 1000 Newton iterations and a 1 TOhm
shunt on every node (`rshunt`, 1 pA a volt): at slow, -40 C, RSEL 0 Newton and the stepping
failed within ngspice's default 100 iterations, and the transient op that ngspice then falls
back to ignores the initial conditions and lands in regulation. The bench prints `settle_us`
from the release and `regulates`, judged as above, and the rows `cascode_state` and
`cascode_state_settle` require regulation within 50 us at each corner, both ranges, -40 C,
1.08 V.

The command benches run ngspice through `meegap/ngspice.py`, which fails on any error line in
the log, a non-zero exit or a crash. No clock stops a run, because a slow machine must not turn
a good run into a failure. The decks bound their own work with ngspice's counts instead: Newton's
method stops after 100 iterations, the power-on decks switch gmin and source stepping off
(`optran 0 0 0`), the settled passes take ngspice's fixed count of gmin and source steps, and
every transient op has a fixed largest step and end time,
which it reaches or stops on "timestep too small". The model bench's block decks are the
exception. They keep ngspice's own fallbacks of adaptive gmin and source stepping, which end by
ngspice's rules rather than after a set count, because 54 of their 102 runs at tt need them and
ten fixed gmin and source steps failed on the groups at 75 C. Run by hand, without signoff's
start-up file, the runner writes one like it (one thread, the kit's OSDI models) into the run
folder.
