"""A bench deck run from the state that the reference powers up into."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import ngspice, post
from .measure import Unjudgeable, nominal_vref
from .raw import RawError, canonical, read_one

ROOT = Path(__file__).resolve().parents[1]
POWER_ON = "optran 0 0 0 500n 60u 0"        # 60 us from 0 V, no Newton start, as the decks have it
# Newton from the .nodeset, then gmin and source stepping, else a transient op of coarse steps.
# Straight after a failed Newton the transient op starts from Newton's last iterate and can wander
# for a quarter of an hour; the stepping leaves it a start from which it settles in seconds. Where
# every one fails it can leave NaN behind, so the transient op is tried again on its own, then
# with finer steps. On the extracted core 100 us steps stopped on 'timestep too small' after 2-4
# minutes.
SETTLED = (("", "optran 1 1 1 30u 5m 0", 30),
           ("30", "optran 0 0 0 30u 5m 0", 30),     # where that stops on 'timestep too small'
           ("10", "optran 0 0 0 10u 2m 0", 10),
           ("3", "optran 0 0 0 3u 1m 0", 3))         # loop at slow_mos, 125 C, 1.32 V, RSEL 1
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
    ngspice.run(folder, f"{bench}_start", "\n".join(start), environment)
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
    # Sparse 1.3, not the configuration's KLU: KLU stopped this op on "out of memory" at every
    # point of the schematics at slow_mos and fast_mos.
    head = [title, f'.include "{header}"', ".option sparse", f'.include "{netlist}"', *circuit,
            f"* the power-on state of {bench}_start.sp, {len(nodesets)} nodes", *nodesets]
    if not any(line.strip().lower().startswith("optran") for line in control):
        raise Unjudgeable(f"{deck}: its .control block has no optran line to replace")
    for suffix, line, step_us in SETTLED:
        replaced = [line if text.strip().lower().startswith("optran") else text for text in control]
        for stale in folder.glob("*.raw"):
            if stale.name != f"{bench}_start.raw":
                stale.unlink()
        try:
            output = ngspice.run(folder, f"{bench}_run{suffix}", "\n".join([*head, ".control", *replaced, ".endc", ".end", ""]), environment)
        except Unjudgeable as error:
            if TOO_SMALL.search(str(error)) and suffix != SETTLED[-1][0]:
                continue
            raise
        step = step_us if TRANSIENT_OP.search(output) else 0
        break
    found = post.operating_point(folder, OP_FILES[bench], "vref", "pb")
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
        deck = Path(args.deck) if Path(args.deck).is_absolute() else ROOT / args.deck
        folder, header, netlist = ngspice.bench_inputs(files=[("deck", deck)])
        nominal = nominal_vref(os.environ["SIGNOFF_RSEL"])
        step = powered(args.bench, deck, folder, header, netlist, ngspice.environment(folder))
        figures = [*post.BENCHES[args.bench](folder, nominal), ("op_step_us", step)]
    except (Unjudgeable, RawError) as error:
        print(f"poweron {args.bench}: {error}", file=sys.stderr)
        return 1
    return post.report(f"poweron {args.bench}", figures)


if __name__ == "__main__":
    sys.exit(main())
