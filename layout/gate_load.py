"""Wire capacitance of the rdac_pair switch gate nets in an extracted netlist.

Usage: gate_load.py NETLIST
"""

import sys
from collections import defaultdict

from output_balance import GATE, NetlistError, capacitors

TOTAL_LIMIT = 120e-15
SPREAD = 0.15
COUPLING_LIMIT = 20e-15
COMPLEMENT_LIMIT = 5e-15


def complement(net):
    return net[:-2] if net.endswith("_b") else net + "_b"


def read(path):
    table = defaultdict(lambda: defaultdict(float))
    for first, second, value in capacitors(path):
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            if GATE.fullmatch(net):
                table[net][other] += value
    if len(table) != 48:
        raise NetlistError(f"found {len(table)} gate nets, expected 48")
    return table


def order(net):
    dac, kind = net[0], net[2]
    return dac, int(net[3]), kind, net.endswith("_b")


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        table = read(argv[1])
    except (OSError, NetlistError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    totals = {net: sum(row.values()) for net, row in table.items()}
    mean = sum(totals.values()) / len(totals)
    problems = []
    print(f"{'net':<8}{'total fF':>9}{'vs mean':>9}{'largest gate coupling':>30}{'complement fF':>15}")
    for net in sorted(table, key=order):
        row = table[net]
        gates = {other: value for other, value in row.items() if GATE.fullmatch(other)}
        neighbour = max(gates, key=gates.get) if gates else "-"
        largest = gates.get(neighbour, 0.0)
        paired = row.get(complement(net), 0.0)
        deviation = totals[net] / mean - 1
        print(f"{net:<8}{totals[net] * 1e15:9.1f}{deviation * 100:8.1f}%{neighbour:>20}{largest * 1e15:10.2f}{paired * 1e15:15.2f}")
        if totals[net] > TOTAL_LIMIT:
            problems.append(f"{net} carries {totals[net] * 1e15:.1f} fF")
        if abs(deviation) > SPREAD:
            problems.append(f"{net} is {deviation * 100:+.1f} % from the mean")
        if largest > COUPLING_LIMIT and neighbour != complement(net):
            problems.append(f"{net} couples {largest * 1e15:.1f} fF to {neighbour}")
        if paired > COMPLEMENT_LIMIT:
            problems.append(f"{net} couples {paired * 1e15:.1f} fF to {complement(net)}")
    print(f"mean {mean * 1e15:.1f} fF, range {min(totals.values()) * 1e15:.1f} to {max(totals.values()) * 1e15:.1f} fF")

    for problem in problems:
        print(f"over: {problem}")
    if not problems:
        print("within limits")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
