"""Linearity of the trim transfer"""
import math
import os
import sys

CODES = 32


def read_transfer(path):
    # wrdata of the balancing input: code, input in mV
    codes, inputs = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 2 columns, got {len(fields)}")
            code, value = (float(field) for field in fields)
            if not (math.isfinite(code) and math.isfinite(value)):
                raise ValueError(f"{path}:{number}: not a finite number")
            if code != len(codes):
                raise ValueError(f"{path}:{number}: code {code:g} where {len(codes)} was due")
            codes.append(int(code))
            inputs.append(value)
    if len(codes) != CODES:
        raise ValueError(f"{path}: {len(codes)} codes, expected {CODES}")
    return codes, inputs


def linearity(inputs):
    """DNL of each step and INL of each code in LSB, and the count of steps against the average.

    The LSB is the end-point step, so a transfer that falls with the code has a negative LSB and
    the same DNL and INL as its mirror image.
    """
    lsb = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    if lsb == 0:
        raise ValueError("the transfer has no span")
    dnl = [(b - a) / lsb - 1 for a, b in zip(inputs, inputs[1:])]
    inl = [(value - inputs[0]) / lsb - code for code, value in enumerate(inputs)]
    reversed_steps = sum(1 for a, b in zip(inputs, inputs[1:]) if (b - a) / lsb < 0)
    return lsb, dnl, inl, reversed_steps


def worst(values):
    # signed value of the largest magnitude; the first one on a tie
    return max(values, key=abs)


def main(folder):
    path = os.path.join(folder, "trim.txt")
    codes, inputs = read_transfer(path)
    lsb, dnl, inl, reversed_steps = linearity(inputs)
    print(f"trim transfer: {len(codes)} codes from {inputs[0]:.3f} to {inputs[-1]:.3f} mV", file=sys.stderr)
    print(f"lsb_mv = {abs(lsb):.5f}")
    print(f"dnl_worst_lsb = {worst(dnl):.5f}")
    print(f"dnl_min_lsb = {min(dnl):.5f}")
    print(f"inl_worst_lsb = {worst(inl):.5f}")
    print(f"nonmonotonic_steps = {reversed_steps}")


if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit(f"usage: {sys.argv[0]}")
    main(os.environ.get("SIGNOFF_DIR", "."))
