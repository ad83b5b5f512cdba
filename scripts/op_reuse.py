"""Copy a running deck with its operating point as nodesets.

The front end's operating point takes ngspice about 2300 Newton iterations of
gmin stepping from scratch (7 to 9 s), and every ac, noise or tran analysis
solves it again. A bench whose analyses share one DC circuit finds it once,
writes it with wrnodev and loads this copy, so that the next analyses start
Newton from the solution and converge in a few iterations. The nodesets are
released before the solution is accepted, so the operating point is the
circuit's own; only the start of the iteration changes.

    python3 op_reuse.py DECK OP_IC OUT

DECK is the running deck, OP_IC the file that wrnodev wrote. OUT is DECK
without its control section, with a .nodeset line for every node of OP_IC;
a name that carries a '#' is left out. If the copy cannot be written or
loaded, the deck's later analyses solve their operating point from scratch,
which gives the same figures in more time.
Any line of OP_IC that is neither a comment nor a .ic line, a deck without
a .control section or its .end, or an empty operating point is an error.
"""
import re
import sys

IC_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class ReuseError(Exception):
    pass


def read_nodesets(text):
    """Return [(node, volts)] from the text that wrnodev writes."""
    nodes = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line.strip())
        if not match:
            raise ReuseError(f"line {number} of the operating point is not a .ic line: {line!r}")
        name, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise ReuseError(f"line {number} of the operating point has no number: {line!r}") from None
        if volts != volts or abs(volts) > 100:
            raise ReuseError(f"line {number} of the operating point is not a solution: {line!r}")
        if "#" not in name:
            nodes.append((name, volts))
    if not nodes:
        raise ReuseError("the operating point holds no node")
    return nodes


def strip_control(deck):
    """Return the deck's lines without its .control section and its .end."""
    lines = deck.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ReuseError("the deck needs exactly one .control ... .endc section")
    kept = lines[:starts[0]] + lines[ends[0] + 1:]
    last = [i for i, line in enumerate(kept) if line.strip().lower() == ".end"]
    if not last:
        raise ReuseError("the deck has no .end line")
    return kept[:last[-1]]


def reuse(deck, op_ic):
    nodes = read_nodesets(op_ic)
    body = strip_control(deck)
    nodesets = [f".nodeset v({name})={volts:.9g}" for name, volts in nodes]
    return "\n".join(body + ["* operating point of the same circuit, found once"] + nodesets + [".end"]) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        print("usage: op_reuse.py DECK OP_IC OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            deck = f.read()
        with open(argv[2]) as f:
            op_ic = f.read()
        text = reuse(deck, op_ic)
    except (OSError, ReuseError) as err:
        print(f"op_reuse: {err}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
