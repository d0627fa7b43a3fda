#!/usr/bin/env python3
"""Wiring capacitance on nets of an extracted netlist"""
import sys


def net_caps(path):
    """Sum of every capacitor on each net, in fF; a capacitor between two nets counts on both."""
    totals = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or not words[0][0] in "Cc":
                continue
            if len(words) < 4:
                raise SystemExit(f"{path}:{number}: capacitor without a value")
            value = float(words[3]) * 1e15
            for net in set(words[1:3]):
                totals[net] = totals.get(net, 0.0) + value
    return totals


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: net_caps.py NETLIST NET [NET ...]")
    totals = net_caps(sys.argv[1])
    for net in sys.argv[2:]:
        if net not in totals:
            raise SystemExit(f"net_caps: no capacitor on {net} in {sys.argv[1]}")
        print(f"{net} = {totals[net]:.2f} fF")


if __name__ == "__main__":
    main()
