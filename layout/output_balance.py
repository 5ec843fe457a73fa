"""Capacitance balance of the rdac_pair outputs in an extracted netlist.

Usage: output_balance.py [--figures] NETLIST
"""

import re
import sys
from collections import defaultdict

OUTPUTS = ("dap", "dan", "dbp", "dbn")
CLASSES = OUTPUTS + ("gates", "vss", "vdda", "inputs", "c1", "other")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
RELATIVE = 0.01
ABSOLUTE = 1e-15
CROSS_LIMIT = 2e-15

GATE = re.compile(r"[ab]_[sx][0-5](_b)?")
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?")


class NetlistError(Exception):
    pass


def farads(text):
    text = text.lower()
    if "=" in text:
        text = text.split("=", 1)[1]
    match = VALUE.fullmatch(text)
    if not match:
        raise NetlistError(f"bad capacitor value {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def node_class(node):
    if node in OUTPUTS or node in ("vss", "vdda"):
        return node
    if GATE.fullmatch(node):
        return "gates"
    if node in ("inp", "inn"):
        return "inputs"
    if node.endswith("_c1"):
        return "c1"
    return "other"


def lines(path):
    joined = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line:
                joined.append(line)
    return joined


def capacitors(path):
    """(node, node, farads) of every capacitor line, in lower case."""
    for line in lines(path):
        fields = line.lower().split()
        if not fields[0].startswith("c"):
            continue
        if len(fields) < 4:
            raise NetlistError(f"short capacitor line {line!r}")
        yield fields[1], fields[2], farads(fields[3])


def read(path):
    table = {net: defaultdict(float) for net in OUTPUTS}
    touched = set()
    count = 0
    for first, second, value in capacitors(path):
        count += 1
        touched.update((first, second))
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            if net in table:
                table[net][node_class(other)] += value
    if count == 0:
        raise NetlistError("no capacitors")
    missing = [net for net in OUTPUTS if net not in touched]
    if missing:
        raise NetlistError("missing nets " + " ".join(missing))
    return table


def spread_ok(values):
    tolerance = max(RELATIVE * max(values), ABSOLUTE)
    return max(values) - min(values) <= tolerance


def failures(table):
    problems = []
    totals = [sum(table[net].values()) for net in OUTPUTS]
    if not spread_ok(totals):
        problems.append("total capacitance differs")
    for group in ("gates", "vss", "vdda"):
        if not spread_ok([table[net][group] for net in OUTPUTS]):
            problems.append(f"capacitance to {group} differs")
    if not spread_ok([table["dap"]["dan"], table["dbp"]["dbn"]]):
        problems.append("dap-dan and dbp-dbn differ")
    cross = {f"{a}-{b}": table[a][b] for a in ("dap", "dan") for b in ("dbp", "dbn")}
    for pair, value in cross.items():
        if value >= CROSS_LIMIT:
            problems.append(f"{pair} is {value * 1e15:.2f} fF")
    if not spread_ok(list(cross.values())):
        problems.append("couplings between the dacs differ")
    return problems


def figures(table):
    """Largest spread of the outputs' capacitances and the largest coupling between the DACs, in F."""
    groups = [[sum(table[net].values()) for net in OUTPUTS]]
    groups += [[table[net][group] for net in OUTPUTS] for group in ("gates", "vss", "vdda")]
    groups.append([table["dap"]["dan"], table["dbp"]["dbn"]])
    spread = max(max(values) - min(values) for values in groups)
    cross = max(table[a][b] for a in ("dap", "dan") for b in ("dbp", "dbn"))
    return spread, cross


def show(table):
    print("fF      " + "".join(f"{name:>8}" for name in CLASSES) + f"{'total':>9}")
    for net in OUTPUTS:
        row = table[net]
        cells = "".join("       -" if name == net else f"{row[name] * 1e15:8.2f}" for name in CLASSES)
        print(f"{net:<8}{cells}{sum(row.values()) * 1e15:9.2f}")


def main(argv):
    as_figures = "--figures" in argv[1:]
    paths = [arg for arg in argv[1:] if arg != "--figures"]
    if len(paths) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        table = read(paths[0])
    except (OSError, NetlistError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    show(table)
    if as_figures:
        # the sign-off command judges these against the configuration's rows
        spread, cross = figures(table)
        print(f"output_spread_ff = {spread * 1e15:.3f}")
        print(f"output_cross_ff = {cross * 1e15:.3f}")
        return 0
    problems = failures(table)
    for problem in problems:
        print(f"unbalanced: {problem}")
    if not problems:
        print("balanced")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
