# Input pair pattern tests
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import nahlo_cgpair as pair  # noqa: E402


def finger_places(gap=3.0):
    """Active fingers of each device as (x, row), in finger pitches, groups gap apart."""
    places = {"A": [], "B": []}
    for row, pattern in enumerate(pair.PATTERN):
        x = 0.0
        for device, size, end in zip(pattern, pair.SIZES, pair.ENDS):
            fingers = range(size)
            if end == "left":
                fingers = range(1, size)
            elif end == "right":
                fingers = range(size - 1)
            places[device] += [(x + finger, row) for finger in fingers]
            x += size + gap
    return places


def test_each_device_has_its_fingers():
    places = finger_places()
    print("active fingers:", {device: len(found) for device, found in places.items()})
    assert len(places["A"]) == len(places["B"]) == 100


def test_centroids_coincide_for_any_group_gap():
    for gap in (0.0, 1.0, 3.5):
        places = finger_places(gap)
        centroids = {device: (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
                     for device, found in places.items()}
        print(f"gap {gap}: centroids {centroids}")
        assert abs(centroids["A"][0] - centroids["B"][0]) < 1e-9
        assert abs(centroids["A"][1] - centroids["B"][1]) < 1e-9


def test_dummies_sit_on_the_source():
    for kind in ("n", "p"):
        for device in ("A", "B"):
            source, drain = pair.NETS[kind][device]
            left = pair.strip_nets(kind, device, pair.UNIT + 1, "left")
            right = pair.strip_nets(kind, device, pair.UNIT + 1, "right")
            middle = pair.strip_nets(kind, device, 2 * pair.UNIT, None)
            print(kind, device, "ends", left[:3], right[-3:])
            assert left[:2] == [source, source] and right[-2:] == [source, source]
            assert left[2] == drain and right[-3] == drain
            assert middle[0] == middle[-1] == source
