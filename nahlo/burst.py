# Pseudo-random logic load

import argparse
import sys
from pathlib import Path

LOW = 50e-6
HIGH = 5e-3
EDGE = 5e-9
WARM_UP = 256


class Prbs31:
    """PRBS31 generator (x^31 + x^28 + 1), the sequence of serial-link test patterns."""

    def __init__(self, seed, warm_up=0):
        self.state = seed & 0x7FFFFFFF
        if self.state == 0:
            raise ValueError("the PRBS31 seed must have a bit set in its low 31 bits")
        for _ in range(warm_up):
            self.bit()

    def bit(self):
        new = ((self.state >> 30) ^ (self.state >> 27)) & 1
        self.state = ((self.state << 1) | new) & 0x7FFFFFFF
        return new

    def integer(self, bits):
        value = 0
        for _ in range(bits):
            value = (value << 1) | self.bit()
        return value

    def fraction(self, bits):
        return self.integer(bits) / ((1 << bits) - 1)


def burst_load(seed, cycles=1000, rest=5e-6, tail=2e-6, f_low=50e6, f_high=100e6,
               length=(32, 159), gap=(0.2e-6, 2e-6)):
    """Return the PWL corners and the clock count of a gated clock's load.

    Each burst runs at one clock frequency between f_low and f_high and one activity, the share
    of the logic that switches, from 1/8 to 1. Every clock edge moves the load, within one 5 ns
    edge, to the cycle's mean current, a pseudo-random level between half and all of the
    activity times 5 mA (never under 50 uA), which holds to the next edge. The first burst runs
    at full activity. Between bursts the clock is gated off and the load rests at 50 uA.
    """
    if not 0 < f_low <= f_high or 1 / f_high < EDGE:
        raise ValueError("the clock must be slower than one 5 ns edge a period")

    # Skip the first bits, as a seed with few ones gives a long run of zeros
    prbs = Prbs31(seed, warm_up=WARM_UP)
    points = [(0.0, LOW), (rest, LOW)]
    time = rest
    clocked = 0
    while clocked < cycles:
        period = 1 / (f_low + (f_high - f_low) * prbs.fraction(6))
        count = length[0] + round((length[1] - length[0]) * prbs.fraction(7))
        activity = 1.0 if clocked == 0 else (1 + prbs.integer(3)) / 8

        # Clock the burst, one level a cycle
        for _ in range(count):
            level = max(LOW, HIGH * activity * (0.5 + 0.5 * prbs.fraction(6)))
            points.append((time + EDGE, level))
            points.append((time + period, level))
            time += period
        clocked += count

        # Gate the clock off
        points.append((time + EDGE, LOW))
        time += EDGE + gap[0] + (gap[1] - gap[0]) * prbs.fraction(6)
        points.append((time, LOW))
    points.append((time + tail, LOW))
    return points, clocked


def write_source(path, name, positive, negative, points):
    """Write the load as one ngspice current source with a PWL, four corners a line."""
    lines = [f"{name} {positive} {negative} pwl("]
    for start in range(0, len(points), 4):
        pairs = " ".join(f"{time:.6e} {current:.6e}" for time, current in points[start:start + 4])
        lines.append(f"+ {pairs}")
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nahlo.burst",
                                     description="Write a seeded pseudo-random logic load as a PWL source")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--cycles", type=int, default=1000, help="least number of clock cycles")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--nodes", nargs=2, default=("vload", "0"), metavar=("POSITIVE", "NEGATIVE"))
    args = parser.parse_args(argv)
    try:
        points, clocked = burst_load(args.seed, args.cycles)
    except ValueError as error:
        print(f"nahlo.burst: {error}", file=sys.stderr)
        return 1
    write_source(args.out, "Iload", *args.nodes, points)
    print(f"nahlo.burst: wrote {clocked} clock cycles, {points[-1][0] * 1e6:.2f} us, to {args.out}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
