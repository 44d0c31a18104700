# Logic load tests

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nahlo import burst  # noqa: E402


def test_prbs31_known_bits():
    # Seeded with 1, the taps at bits 31 and 28 give their first ones at steps 28 and 31
    generator = burst.Prbs31(1)
    bits = [generator.bit() for _ in range(34)]
    assert [index for index, bit in enumerate(bits) if bit] == [27, 30]
    with pytest.raises(ValueError):
        burst.Prbs31(0)


def test_load_levels_edges_and_clock():
    points, clocked = burst.burst_load(0x5EED)
    time = np.array([point[0] for point in points])
    current = np.array([point[1] for point in points])
    assert clocked >= 1000
    assert np.all(np.diff(time) > 0)
    assert current.min() == pytest.approx(burst.LOW) and current.max() <= burst.HIGH
    assert current[:2] == pytest.approx([burst.LOW, burst.LOW]) and time[1] == pytest.approx(5e-6)

    # Every move of the load takes exactly one 5 ns edge
    moves = np.nonzero(np.diff(current) != 0)[0]
    assert np.diff(time)[moves] == pytest.approx(np.full(moves.size, 5e-9), rel=1e-9)

    # Each cycle is an edge and a hold, 10 to 20 ns in all, and the levels spread over the range
    holds = np.nonzero((np.diff(current) == 0) & (current[:-1] > burst.LOW))[0]
    periods = np.diff(time)[holds] + 5e-9
    assert periods.min() >= 10e-9 - 1e-15 and periods.max() <= 20e-9 + 1e-15
    assert np.percentile(current[holds], 10) < 1e-3 and current[holds].max() > 4.5e-3

    # The first burst runs at full activity, so every cycle draws half of 5 mA or more
    first_gap = np.nonzero((time > 5e-6) & (current == burst.LOW))[0][0]
    assert current[2:first_gap].min() >= 2.5e-3 - 1e-12


def test_warm_up_skips_the_zeros_of_a_sparse_seed():
    cold = burst.Prbs31(0x5EED)
    warm = burst.Prbs31(0x5EED, warm_up=256)
    assert cold.integer(13) == 0
    assert warm.integer(13) != 0
    skipped = burst.Prbs31(0x5EED)
    for _ in range(256):
        skipped.bit()
    assert skipped.integer(31) == burst.Prbs31(0x5EED, warm_up=256).integer(31)


def test_seed_sets_the_record():
    first, _ = burst.burst_load(7)
    again, _ = burst.burst_load(7)
    other, _ = burst.burst_load(8)
    assert first == again
    assert first != other
    with pytest.raises(ValueError, match="slower"):
        burst.burst_load(7, f_low=50e6, f_high=300e6)


def test_source_file(tmp_path):
    points = [(0.0, 5e-5), (1e-6, 5e-5), (1.005e-6, 5e-3), (2e-6, 5e-3), (2.005e-6, 5e-5)]
    path = tmp_path / "load.sp"
    burst.write_source(path, "Iload", "vload", "0", points)
    text = path.read_text()
    assert text.splitlines()[0] == "Iload vload 0 pwl("
    numbers = [float(value) for value in re.findall(r"[-+0-9.]+e[-+][0-9]+", text)]
    assert numbers == pytest.approx([value for point in points for value in point])


def test_command_line(tmp_path, capsys):
    path = tmp_path / "burst.sp"
    assert burst.main(["--seed", "5", "--cycles", "50", "--out", str(path)]) == 0
    assert "clock cycles" in capsys.readouterr().err
    assert path.read_text().startswith("Iload vload 0 pwl(")
    assert burst.main(["--seed", "0", "--out", str(path)]) == 1
