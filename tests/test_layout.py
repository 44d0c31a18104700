# Layout helper tests
import pathlib
import sys

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import devices  # noqa: E402


def cuts(cell, layer):
    return devices.boxes(cell, layer)


def test_cuts_are_centred_at_their_pitch():
    positions = devices.cut_positions(0.0, 2.0, 0.15, 0.17, 0.085)
    print("via1 cuts in 2 um:", positions)
    assert len(positions) == 6
    steps = {round(b - a, 3) for a, b in zip(positions, positions[1:])}
    assert steps == {0.32}
    left = positions[0]
    right = 2.0 - (positions[-1] + 0.15)
    assert left >= 0.085 and right >= 0.085
    assert abs(left - right) <= devices.GRID


def test_cuts_stay_on_the_grid():
    for start in (16.352, 0.001, 3.333):
        for position in devices.cut_positions(start, start + 3.0, 0.2, 0.2, 0.065):
            assert abs(position / devices.GRID - round(position / devices.GRID)) < 1e-6


def test_no_cut_where_it_cannot_fit():
    assert devices.cut_positions(0.0, 0.3, 0.15, 0.17, 0.085) == []
    with pytest.raises(ValueError):
        devices.vias(gdstk.Cell("narrow"), "via1", 0.0, 0.0, 0.3, 1.0)


def test_via_stack_draws_every_level():
    cell = gdstk.Cell("stack")
    devices.via_stack(cell, "met1", "met4", 0.0, 0.0, 3.0, 1.0)
    for layer in ("met1", "via1", "met2", "via2", "met3", "via3", "met4"):
        print(layer, len(cuts(cell, layer)))
        assert cuts(cell, layer)
    assert not cuts(cell, "via4")


def test_device_terminals_from_its_shapes():
    cell = gdstk.Cell("fake_fet")
    devices.rect(cell, "diff", -1.0, -2.0, 1.0, 2.0)
    for x in (-0.9, 0.0, 0.9):
        devices.rect(cell, "met1", x - 0.115, -2.0, x + 0.115, 2.0)
    devices.rect(cell, "met1", -0.5, 2.16, -0.04, 2.39)
    devices.rect(cell, "tap", -2.0, -3.0, 2.0, -2.71)
    devices.rect(cell, "tap", -2.0, 2.71, 2.0, 3.0)
    placed = devices.Device(cell).place(gdstk.Cell("holder"), 10.0, 5.0)
    print("strips", placed.strips, "ring", placed.ring)
    assert [round(placed.strip_centre(i), 3) for i in range(3)] == [9.1, 10.0, 10.9]
    assert len(placed.gates) == 1
    assert placed.diff == (9.0, 3.0, 11.0, 7.0)
    assert placed.ring == pytest.approx((8.145, 2.145, 11.855, 7.855))
