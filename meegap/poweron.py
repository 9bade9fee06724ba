"""A bench deck run from the state the reference powers up into: `python3 -m meegap.poweron BENCH DECK`.

The reference has more than one DC solution, and Newton's method from ngspice's own guess can
fail or land on another one; a failed operating point then silently becomes a transient one
(optran). A transient operating point is the right state, but the small-signal terms that it
leaves in the npn13G2 (VBIC) instances belong to its last time step, not to DC: an .ac run
after it was off by up to a factor of 8 at low frequency (doc/failures.md). So each deck runs
twice, in $SIGNOFF_DIR:

  BENCH_start.sp   the deck's circuit, with a 200 us power-on transient as its operating point
                   (optran, no Newton start); every node voltage is written to BENCH_start.raw
  BENCH_run.sp     the deck as it is, with a .nodeset on every node at its power-on value and
                   its own optran line replaced (below), so that each operating point (its .op
                   and the one that .ac solves first) starts from that state

The second run's optran line is `optran 1 0 0 100u 10m 0`: Newton's method first, and where it
does not converge from that state (seen at slow, 125 C) no gmin or source stepping (ngspice's
default fallback, which ran for minutes without an end at slow, 125 C, 1.32 V) but a transient
operating point of coarse steps from the same .nodeset: the state is already settled, so the
steps grow to 100 us, and the last step's terms are 500 times smaller than after 200 ns steps.
Where that transient stops on 'timestep too small', the run is repeated with steps of 30 us
(BENCH_run30.sp), then 10 us (BENCH_run10.sp). PSRR at tt, 125 C, 1.08 V, RSEL 1 against
Newton's 51.980 dB: 51.969 (100 us), 51.949 (30 us), 51.475 dB (10 us). Every run's .op must
land within 50 uV of the power-on state on VREF and PB; when no run is left, on any other
ngspice error, or on an ngspice run of over 5 minutes, the command exits 1 with a one-line
reason. The figures are then those of `python3 -m meegap.post BENCH` on the run folder, printed
as `name = number`, and op_step_us (0: Newton's operating points; else the largest step of the
transient ones, in us).

signoff runs it once for each corner (a command bench), from the project's root, with
SIGNOFF_DIR, SIGNOFF_HEADER (models, .temp, seed, .param vdd and the `at` parameters),
SIGNOFF_NETLIST (the cells) and SIGNOFF_RSEL set. The deck is a plain ngspice deck: its
`.include` lines of project files are resolved from the root (benches/*.inc are copied in
place, so their .control block is the deck's); its title line is kept.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import post
from .accuracy import _userinit, run_deck as run
from .measure import Unjudgeable, nominal_vref
from .raw import RawError, canonical, read_one

ROOT = Path(__file__).resolve().parents[1]
POWER_ON = "optran 0 0 0 200n 200u 0"       # 200 us from 0 V, no Newton start (as the decks' own)
SETTLED = (("", "optran 1 0 0 100u 10m 0", 100),    # Newton from the .nodeset, else a coarse transient op from it
           ("30", "optran 0 0 0 30u 5m 0", 30),     # where that stops on 'timestep too small'
           ("10", "optran 0 0 0 10u 2m 0", 10))
TOO_SMALL = re.compile(r"timestep too small", re.I)
MATCH_V = 50e-6                             # the Newton .op against the power-on state
OP_FILES = {"psrr": "psrr_op.raw", "loop": "loop_op.raw"}
TRANSIENT_OP = re.compile(r"transient op started", re.I)


def flatten(text, root, depth=0):
    """The deck with project includes resolved: benches/*.inc copied in, other project files by absolute path."""
    if depth > 4:
        raise Unjudgeable("includes nest deeper than 4")
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) == 2:
            name = words[1].strip("'\"")
            path = Path(name) if Path(name).is_absolute() else root / name
            if not path.exists():
                raise Unjudgeable(f"the deck includes {name}, which does not exist")
            if path.suffix == ".inc":
                out.append(f"* from {name}")
                out.extend(flatten(path.read_text(), root, depth + 1).splitlines())
                continue
            out.append(f'.include "{path}"')
            continue
        out.append(line)
    return "\n".join(out)


def split_control(text):
    """(circuit lines, control lines) of a flat deck; the .end line is dropped."""
    circuit, control, inside = [], [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            if inside or control:
                raise Unjudgeable("the deck has more than one .control block")
            inside = True
        elif word == ".endc":
            if not inside:
                raise Unjudgeable("the deck has .endc without .control")
            inside = False
        elif inside:
            control.append(line)
        elif word != ".end":
            circuit.append(line)
    if inside or not control:
        raise Unjudgeable("the deck has no complete .control block")
    return circuit, control


def powered(bench, deck, folder, header, netlist, environment):
    """Run the deck's passes in folder; 0 where the last run's operating points are Newton's, else its step in us."""
    title, *rest = flatten(deck.read_text(), ROOT).splitlines() or [""]
    circuit, control = split_control("\n".join(rest))
    start = [title, f'.include "{header}"', f'.include "{netlist}"', *circuit,
             ".control", "set filetype=binary", POWER_ON, "op", f"write {bench}_start.raw all", ".endc", ".end", ""]
    run(folder, f"{bench}_start", "\n".join(start), environment)
    plot = read_one(folder / f"{bench}_start.raw")
    if plot.points != 1:
        raise Unjudgeable(f"{bench}_start.raw has {plot.points} points, not one operating point")
    state = {}
    for index, (vector, kind) in enumerate(zip(plot.names, plot.kinds)):
        node = canonical(vector)
        if kind == "voltage" and "#" not in node:
            state[node] = float(plot.data[0, index].real)
    for node in ("vref", "pb"):
        if node not in state:
            raise Unjudgeable(f"{bench}_start.raw has no v({node})")
    nodesets = [f".nodeset v({node})={value:.12g}" for node, value in state.items()]
    head = [title, f'.include "{header}"', f'.include "{netlist}"', *circuit,
            f"* the power-on state of {bench}_start.sp, {len(nodesets)} nodes", *nodesets]
    if not any(line.strip().lower().startswith("optran") for line in control):
        raise Unjudgeable(f"{deck}: its .control block has no optran line to replace")
    for suffix, line, step_us in SETTLED:
        replaced = [line if text.strip().lower().startswith("optran") else text for text in control]
        for stale in folder.glob("*.raw"):
            if stale.name != f"{bench}_start.raw":
                stale.unlink()
        try:
            output = run(folder, f"{bench}_run{suffix}", "\n".join([*head, ".control", *replaced, ".endc", ".end", ""]), environment)
        except Unjudgeable as error:
            if TOO_SMALL.search(str(error)) and suffix != SETTLED[-1][0]:
                continue
            raise
        step = step_us if TRANSIENT_OP.search(output) else 0
        break
    found = post._op(folder, OP_FILES[bench], "vref", "pb")
    for node, value in found.items():
        if abs(value - state[node]) > MATCH_V:
            raise Unjudgeable(f"{bench}_run{suffix}.sp: the .op puts {node} at {value:.6f} V, "
                              f"{1e6 * (value - state[node]):.1f} uV from the power-on state's {state[node]:.6f} V: another DC solution")
    return step


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meegap.poweron", description=__doc__.split("\n")[0])
    parser.add_argument("bench", help=", ".join(OP_FILES))
    parser.add_argument("deck", help="the bench's plain deck, e.g. benches/psrr.sp")
    args = parser.parse_args(argv)
    try:
        if args.bench not in OP_FILES:
            raise Unjudgeable(f"no bench {args.bench!r}: one of {', '.join(OP_FILES)}")
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RSEL"):
            if not os.environ.get(name):
                raise Unjudgeable(f"{name} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        deck = Path(args.deck) if Path(args.deck).is_absolute() else ROOT / args.deck
        for what, path in (("run folder", folder), ("header", header), ("netlist", netlist), ("deck", deck)):
            if not path.exists():
                raise Unjudgeable(f"the {what} {path} does not exist")
        nominal = nominal_vref(os.environ["SIGNOFF_RSEL"])
        step = powered(args.bench, deck, folder, header, netlist, _userinit(folder))
        figures = [*post.BENCHES[args.bench](folder, nominal), ("op_step_us", step)]
    except (Unjudgeable, RawError) as error:
        print(f"poweron {args.bench}: {error}", file=sys.stderr)
        return 1
    return post.report(f"poweron {args.bench}", figures)


if __name__ == "__main__":
    sys.exit(main())
