"""The EM flow's check: a single square turn against the modified Wheeler expression.

Usage: python3 em/wheeler.py TURN.s1p SHORT.s1p [--frequency GHZ]
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

MU0 = 4e-7 * math.pi

# modified Wheeler coefficients, square spiral (Mohan et al., Simple accurate
# expressions for planar spiral inductances, IEEE JSSC, 1999)
K1, K2 = 2.34, 2.75

# the turn drawn by layout/em_turn.py
OUTER_UM = 200.0
WIDTH_UM = 10.0
LIMIT = 0.05


class CheckError(Exception):
    pass


def modified_wheeler(turns, outer_um, inner_um):
    average = (outer_um + inner_um) / 2 * 1e-6
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return K1 * MU0 * turns ** 2 * average / (1 + K2 * fill)


def one_port_inductance(path, frequency_ghz):
    """Series inductance of a one-port Touchstone file at the point nearest frequency_ghz."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # skrf raises several types on a garbled file
        raise CheckError(f"{path}: {error}") from error
    if network.nports != 1:
        raise CheckError(f"{path}: {network.nports} ports, not one")
    index = int(np.argmin(abs(network.f - frequency_ghz * 1e9)))
    if abs(network.f[index] - frequency_ghz * 1e9) > 0.05 * frequency_ghz * 1e9:
        raise CheckError(f"{path}: no point within 5% of {frequency_ghz} GHz")
    z = network.z[index, 0, 0]
    return z.imag / (2 * math.pi * network.f[index])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("turn")
    parser.add_argument("short")
    parser.add_argument("--frequency", type=float, default=5.0, help="GHz")
    args = parser.parse_args(argv[1:])
    try:
        turn = one_port_inductance(args.turn, args.frequency)
        short = one_port_inductance(args.short, args.frequency)
    except CheckError as error:
        print(f"wheeler: {error}", file=sys.stderr)
        return 1
    expected = modified_wheeler(1, OUTER_UM, OUTER_UM - 2 * WIDTH_UM)
    drawn = turn - short
    error = drawn / expected - 1
    print(f"turn_ph = {turn * 1e12:.1f}")
    print(f"leads_ph = {short * 1e12:.1f}")
    print(f"em_ph = {drawn * 1e12:.1f}")
    print(f"wheeler_ph = {expected * 1e12:.1f}")
    print(f"error_pct = {100 * error:.2f}")
    print(f"verdict = {'within' if abs(error) <= LIMIT else 'outside'} {100 * LIMIT:.0f}%")
    return 0 if abs(error) <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
