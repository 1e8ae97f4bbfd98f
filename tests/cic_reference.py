#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cic_reference.py   Reference model of the CIC decimator
# ------------------------------------------------------------------------------

import argparse
import sys

RATIO = 64
ORDER = 3
WIDTH = 19
FULL_SCALE = RATIO ** ORDER


class StreamError(Exception):
    pass


def read_stream(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise StreamError(f"no such stream: {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise StreamError(f"{path}: {error}")

    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()

    bits = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            continue
        value = line.rstrip()
        if value not in ("0", "1"):
            raise StreamError(f"{path}:{number}: not a bit: {line!r}")
        bits.append(int(value))

    if not bits:
        raise StreamError(f"{path}: no bits")
    return bits


# ------------------------------------------------------------------------------
# Decimator
# ------------------------------------------------------------------------------

# Exact integers throughout, with all states zero at reset. The input x[n]
# (n = 1, 2, ...) goes through y_k[n] = y_k[n-1] + y_(k-1)[n], then every
# 64th sample w[m] = y_3[64 m] goes through z_k[m] = z_(k-1)[m] - z_(k-1)[m-1].
def decimate(bits):
    integrators = [0] * ORDER
    previous = [0] * ORDER
    words = []
    for count, bit in enumerate(bits, start=1):
        value = bit
        for stage in range(ORDER):
            integrators[stage] += value
            value = integrators[stage]
        if count % RATIO:
            continue
        for stage in range(ORDER):
            value, previous[stage] = value - previous[stage], value
        if not 0 <= value <= FULL_SCALE:
            raise ArithmeticError(f"word {len(words) + 1} is {value}, outside 0 to {FULL_SCALE}")
        words.append(value)
    return words


def main():
    parser = argparse.ArgumentParser(description="CIC decimator reference")
    parser.add_argument("stream", help="bit stream, one bit a line, # comments")
    parser.add_argument("--start", type=int, default=0, help="first bit used, counted from 0")
    parser.add_argument("--stop", type=int, default=None, help="bit after the last one used")
    arguments = parser.parse_args()

    try:
        bits = read_stream(arguments.stream)
    except StreamError as error:
        print(f"cic_reference: {error}", file=sys.stderr)
        return 1

    stop = len(bits) if arguments.stop is None else arguments.stop
    if not 0 <= arguments.start <= stop <= len(bits):
        print(f"cic_reference: range {arguments.start} to {stop} outside the {len(bits)} bits",
              file=sys.stderr)
        return 1

    words = decimate(bits[arguments.start:stop])
    if not words:
        print(f"cic_reference: fewer than {RATIO} bits from {arguments.start} to {stop}",
              file=sys.stderr)
        return 1

    for word in words:
        if word >> WIDTH:
            print(f"cic_reference: word {word} does not fit in {WIDTH} bits", file=sys.stderr)
            return 1
        print(word)
    return 0


if __name__ == "__main__":
    sys.exit(main())
