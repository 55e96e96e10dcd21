#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# net_loads.py    diffusion and wiring load of extracted nets
# ----------------------------------------------------------------------------

import argparse
import re
from collections import defaultdict

NETS = ["xa0_tail", "xa0_xp", "xa0_xn", "xa0_outn", "xa0_outp"]


def read_netlist(path):
    """Sums ad/as and pd/ps by net and device type, and capacitance by net."""
    area = defaultdict(float)
    perimeter = defaultdict(float)
    wiring = defaultdict(float)
    for text in open(path):
        fields = text.split()
        if not fields:
            continue
        if fields[0][0] in "Xx" and len(fields) > 5 and "fet" in fields[5]:
            values = dict(re.findall(r"(\w+)=([-\d.eE+]+)", text))
            drain, source, kind = fields[1], fields[3], "n" if "nfet" in fields[5] else "p"
            area[(drain, kind)] += float(values.get("ad", 0))
            perimeter[(drain, kind)] += float(values.get("pd", 0))
            area[(source, kind)] += float(values.get("as", 0))
            perimeter[(source, kind)] += float(values.get("ps", 0))
        elif fields[0][0] in "Cc":
            farads = float(fields[3])
            wiring[fields[1]] += farads
            wiring[fields[2]] += farads
    return area, perimeter, wiring


def main():
    parser = argparse.ArgumentParser(description="diffusion and wiring load of extracted nets")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", default=NETS)
    args = parser.parse_args()
    area, perimeter, wiring = read_netlist(args.netlist)

    print(f"{'net':12} {'n um2':>8} {'n um':>8} {'p um2':>8} {'p um':>8} {'wire fF':>8}")
    for net in args.nets:
        print(f"{net:12} {area[(net, 'n')]:8.2f} {perimeter[(net, 'n')]:8.2f} "
              f"{area[(net, 'p')]:8.2f} {perimeter[(net, 'p')]:8.2f} {wiring[net] * 1e15:8.2f}")
    print(f"all wiring {sum(wiring.values()) / 2 * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
