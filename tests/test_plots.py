# Datasheet plot tests

import math
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nahlo import plots  # noqa: E402
from nahlo.post import DataError  # noqa: E402
from test_measure import function_run, integrator_with_pole, single_step  # noqa: E402
from test_post import function_file, load_step_file, write_wrdata  # noqa: E402

UNITY, POLE = 1e6, 2e6
LOOP_SCALES = {"5e-05": 1.0, "0.0005": 2.0, "0.005": 4.0}
CORNER_SCALES = {"tt": 1.0, "ss_cold": 0.7, "ff_hot": 1.4}
STEPS_MA = (0.5, 1.0, 2.0, 5.0)
SYSTEM_PYTHON = Path("/usr/bin/python3")


def droop_mv(corner, vdd, step_ma):
    return 40.0 + 20.0 * step_ma + (5.0 if vdd == "3.6" else 0.0) + 30.0 * plots.CORNERS.index(corner)


def values_rows():
    """Rows of values.csv with the droop points last to first, among rows of other names."""
    rows = ["psrr_vin_10k,tt vdd=2.3,54.5895,dB,schematic",
            'dc_error_mismatch,"tt, 3sigma of 30 samples",7.26315,mV,schematic']
    for corner in reversed(plots.CORNERS):
        for vdd in ("3.6", "2.3"):
            for step in reversed(STEPS_MA):
                value = droop_mv(corner, vdd, step)
                if step == 5.0:
                    rows.append(f"droop,{corner} vdd={vdd},{value:g},mV,schematic")
                else:
                    where = f"{corner} istep={step * 1e-3:g} vdd={vdd}"
                    rows.append(f"droop_step_size,{where},{value:g},mV,schematic")
    rows.append("droop_mismatch,ff_hot vdd=3.6 sample 1,174.349,mV,schematic")
    return rows


def write_values(spec, rows):
    (spec / "values.csv").write_text("\n".join(["row,where,value,unit,netlist"] + rows) + "\n")


def burst_file(folder, level, dips, rest=50e-6):
    """Write a model burst record with VOUT at level less triangular dips of (time, depth, width)."""
    time = np.arange(0.0, 20e-6 + 1e-13, 5e-9)
    vout = np.full_like(time, level)
    current = np.full_like(time, rest)
    for at, depth, width in dips:
        vout -= depth * np.clip(1 - np.abs(time - at) / width, 0.0, None)
        current = np.where(np.abs(time - at) < width, 5e-3, current)
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "burst.txt", "time", {"time": time, "v(vout)": vout, "i(vsense)": current})


def burst_tree(spec, dips):
    for offset, corner in enumerate(plots.CORNERS):
        burst_file(spec / "model" / corner, 1.800 + 0.005 * offset, dips[corner])


def spec_tree(root):
    """Write a spec folder of a signoff run with known curves, VOUT offset per corner."""
    for offset, corner in enumerate(plots.CORNERS):
        folder = root / "load_step" / f"{corner}_vdd_3.6"
        folder.mkdir(parents=True)
        time, vout, current = single_step()
        load_step_file(folder, (time, vout + 0.01 * offset, current))

        # Make the light load reject 20 dB more than the heavy one
        for vdd, response in (("2.3", 0.01), ("3.6", 0.001)):
            folder = root / "psrr" / f"{corner}_vdd_{vdd}"
            folder.mkdir(parents=True)
            freq = np.logspace(1, 8, 71)
            for name, share in (("psrr.txt", 1.0), ("psrr_50u.txt", 0.1)):
                write_wrdata(folder / name, "frequency",
                             {"frequency": freq, "v(vout)": share * response * (1 + 1j * freq / 1e5)})

        # Make the current ratio large so the loop gain is the voltage ratio alone
        freq = np.logspace(1, 9, 801)
        for load, _ in plots.LOADS:
            folder = root / "loop" / f"{corner}_iload_{load}"
            folder.mkdir(parents=True)
            driven = np.full(freq.shape, 1e-3 + 0j)
            gain = integrator_with_pole(freq, UNITY * LOOP_SCALES[load] * CORNER_SCALES[corner], POLE)
            write_wrdata(folder / "loop.txt", "frequency",
                         {"frequency": freq, "v(lx)": -gain * driven, "v(ly)": driven,
                          "i(vix)": driven * 1e12, "i(viy)": driven})

    # Give the function bench tt and ss_cold only, as a run may leave out the other corners
    for corner, levels in (("tt", None), ("ss_cold", ((0.5e-3, 0.3e-6, 0.4e-6), (1e-3, 0.2e-6, 0.7e-6)))):
        folder = root / "function" / corner
        folder.mkdir(parents=True)
        function_file(folder, function_run(pd_levels=levels) if levels else function_run())

    write_values(root, values_rows())
    burst_tree(root, {"tt": [(5e-6, 0.040, 100e-9)], "ss_cold": [(8e-6, 0.030, 100e-9)],
                      "ff_hot": [(3e-6, 0.020, 100e-9), (12e-6, 0.060, 100e-9)]})
    return root


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return spec_tree(tmp_path_factory.mktemp("written") / "spec")


@pytest.fixture
def spec(written, tmp_path):
    """A copy of the written spec folder that a test may change."""
    return Path(shutil.copytree(written, tmp_path / "spec"))


def margin(unity, pole):
    crossing = pole * math.sqrt((-1 + math.sqrt(1 + 4 * (unity / pole) ** 2)) / 2)
    return 90 - math.degrees(math.atan(crossing / pole))


def draw(spec, *names):
    return plots.main(["--spec", str(spec), "--out", str(spec.parent / "img"), "--run", "a test run", *names])


# Every plot

def test_draws_every_plot(spec, tmp_path):
    out = tmp_path / "img"
    assert draw(spec) == 0
    names = sorted(path.name for path in out.iterdir())
    print("drawn:", names)
    assert names == ["burst.png", "droop_step_size.png", "function.png", "load_step.png", "loop_gain.png",
                     "psrr.png"]
    for path in out.iterdir():
        height, width, _ = matplotlib.image.imread(path).shape
        assert path.stat().st_size > 10_000
        assert width == 600 and 340 <= height <= 460, (path.name, width, height)


def test_one_failure_leaves_the_others_drawn(spec, tmp_path, capsys):
    (spec / "model" / "ss_cold" / "burst.txt").unlink()
    out = tmp_path / "img"
    assert draw(spec) == 1
    err = capsys.readouterr().err
    assert "burst:" in err and "not found" in err and "not drawn: burst" in err
    assert not (out / "burst.png").exists()
    assert len(list(out.iterdir())) == 5


def test_names_are_checked(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--spec", str(tmp_path), "--out", str(tmp_path), "--run", "r", "bode"])
    with pytest.raises(SystemExit):
        plots.main(["--spec", str(tmp_path), "--out", str(tmp_path)])


# Load step

def test_load_step_windows_sit_on_their_edges(spec, tmp_path):
    curves = plots.load_step(spec, tmp_path, "caption")
    for offset, corner in enumerate(plots.CORNERS):
        level = 1800.0 + 10.0 * offset
        time, vout = curves["step"][corner]
        print(corner, "step", vout.min(), time[np.argmin(vout)])
        assert (time[0], time[-1]) == pytest.approx((-20.0, 400.0), abs=1e-6)
        assert vout[0] == pytest.approx(level, abs=1e-3)
        assert vout.min() == pytest.approx(level - 150.0, abs=0.01)
        assert time[np.argmin(vout)] == pytest.approx(10.0, abs=0.6)
        assert vout.max() == pytest.approx(level, abs=1e-3)

        # Check the release window shows the overshoot, not a droop
        time, vout = curves["release"][corner]
        print(corner, "release", vout.max(), time[np.argmax(vout)])
        assert (time[0], time[-1]) == pytest.approx((-20.0, 400.0), abs=1e-6)
        assert vout.max() == pytest.approx(level + 50.0, abs=0.01)
        assert time[np.argmax(vout)] == pytest.approx(5.0, abs=0.6)
        assert vout.min() > level - 20.0


def test_load_step_without_a_release_fails(spec, tmp_path):
    time, vout, current = single_step()
    folder = spec / "load_step" / "ff_hot_vdd_3.6"
    load_step_file(folder, (time, vout, np.where(time > 1e-6, np.maximum(current, 2.6e-3), current)))
    with pytest.raises(DataError, match="rising then falling"):
        plots.load_step(spec, tmp_path, "caption")
    load_step_file(folder, (time, vout, np.full_like(time, 50e-6)))
    with pytest.raises(DataError, match="never reaches"):
        plots.load_step(spec, tmp_path, "caption")
    assert draw(spec, "load_step") == 1


# Droop against step size

def test_droop_comes_out_in_step_order(spec, tmp_path):
    curves = plots.droop_step_size(spec, tmp_path, "caption")
    assert len(curves) == 6
    for corner in plots.CORNERS:
        for vdd in ("2.3", "3.6"):
            sizes, droops = curves[f"{corner}, VIN {vdd} V"]
            print(corner, vdd, list(droops))
            assert list(sizes) == pytest.approx(STEPS_MA)
            assert list(droops) == pytest.approx([droop_mv(corner, vdd, step) for step in STEPS_MA])


@pytest.mark.parametrize("change, message", [
    (lambda rows: [row for row in rows if not row.startswith("droop_step_size,ss_cold istep=0.002 vdd=2.3")],
     "no droop at ss_cold vdd=2.3 for a step to 2 mA"),
    (lambda rows: [row for row in rows if not row.startswith("droop,ff_hot vdd=3.6")],
     "no droop at ff_hot vdd=3.6 for a step to 5 mA"),
    (lambda rows: [row.replace(",95,", ",95x,") for row in rows], "is not a number"),
    (lambda rows: [row.replace(",95,", ",,") for row in rows], "is not a number"),
    (lambda rows: [row.replace("tt istep=0.001 vdd=3.6", "tt istep=1m vdd=3.6") for row in rows],
     "cannot read 'istep=1m'"),
    (lambda rows: [row.replace("tt istep=0.001 vdd=3.6", "tt vdd=3.6") for row in rows],
     "should give istep and vdd"),
    (lambda rows: [row.replace("droop,tt vdd=2.3,", "droop,typical vdd=2.3,") for row in rows],
     "no droop at tt vdd=2.3 for a step to 5 mA"),
    (lambda rows: [row.replace("droop,tt vdd=2.3,", "droop,vdd=2.3,") for row in rows], "no corner"),
    (lambda rows: [row.replace(",mV,", ",V,", 1) if row.startswith("droop,tt") else row for row in rows],
     "expected mV"),
    (lambda rows: rows + [rows[5]], "appears twice"),
    (lambda rows: rows[:4] + [rows[4].rsplit(",", 1)[0]] + rows[5:], "4 fields"),
])
def test_droop_values_are_read_strictly(spec, tmp_path, change, message):
    write_values(spec, change(values_rows()))
    with pytest.raises(DataError, match=message):
        plots.droop_step_size(spec, tmp_path, "caption")
    assert draw(spec, "droop_step_size") == 1


def test_droop_needs_the_values_file(spec, tmp_path, capsys):
    (spec / "values.csv").unlink()
    assert draw(spec, "droop_step_size") == 1
    assert "values file not found" in capsys.readouterr().err
    (spec / "values.csv").write_text("row;where;value\n")
    with pytest.raises(DataError, match="header"):
        plots.droop_step_size(spec, tmp_path, "caption")


# Loop gain

def test_loop_gain_margins_by_corner_and_load(spec, tmp_path):
    margins = plots.loop_gain(spec, tmp_path, "caption")
    print(margins)
    assert len(margins) == 6
    for corner in plots.CORNERS:
        for load, name in plots.LOOP_LOADS:
            expected = margin(UNITY * LOOP_SCALES[load] * CORNER_SCALES[corner], POLE)
            assert margins[f"{corner}, {name}"] == pytest.approx(expected, abs=0.1)
    assert margins["tt, 50 uA"] - margins["tt, 5 mA"] > 10
    assert margins["ss_cold, 5 mA"] - margins["ff_hot, 5 mA"] > 5


def test_loop_gain_needs_every_corner(spec, tmp_path):
    (spec / "loop" / "ff_hot_iload_0.005" / "loop.txt").unlink()
    with pytest.raises(DataError, match="not found"):
        plots.loop_gain(spec, tmp_path, "caption")
    assert draw(spec, "loop_gain") == 1


# Supply rejection

def test_rejection_at_both_loads(spec, tmp_path):
    curves = plots.psrr(spec, tmp_path, "caption")
    assert len(curves) == 12

    # Check rejection is positive and falls 20 dB a decade above the zero
    freq, rejection = curves["tt, VIN 2.3 V, 5 mA"]
    assert np.interp(1.0, np.log10(freq), rejection) == pytest.approx(40.0, abs=0.05)
    assert np.interp(7.0, np.log10(freq), rejection) == pytest.approx(40.0 - 20 * math.log10(
        abs(1 + 100j)), abs=0.05)
    assert curves["ff_hot, VIN 3.6 V, 5 mA"][1][0] == pytest.approx(60.0, abs=0.05)

    # Check the light load comes from its own file
    for corner in plots.CORNERS:
        for vdd in ("2.3", "3.6"):
            light = curves[f"{corner}, VIN {vdd} V, 50 uA"][1]
            heavy = curves[f"{corner}, VIN {vdd} V, 5 mA"][1]
            assert light - heavy == pytest.approx(np.full(light.shape, 20.0), abs=1e-4)


def test_rejection_needs_the_light_load_file(spec, tmp_path, capsys):
    (spec / "psrr" / "ss_cold_vdd_2.3" / "psrr_50u.txt").unlink()
    out = tmp_path / "img"
    assert draw(spec, "psrr") == 1
    assert "psrr_50u.txt: data file not found" in capsys.readouterr().err
    assert not (out / "psrr.png").exists()


def test_zero_response_fails(spec, tmp_path):
    freq = np.logspace(1, 8, 71)
    write_wrdata(spec / "psrr" / "tt_vdd_3.6" / "psrr_50u.txt", "frequency",
                 {"frequency": freq, "v(vout)": np.zeros(freq.shape, dtype=complex)})
    with pytest.raises(DataError, match="zero"):
        plots.psrr(spec, tmp_path, "caption")


# Start-up and power-down

def test_function_windows_sit_on_the_pd_edges(spec, tmp_path):
    curves = plots.function(spec, tmp_path, "caption")
    assert sorted(curves["release"]) == sorted(curves["entry"]) == ["PD", "ss_cold", "tt"]

    # Check the release starts in power-down and rises through the start-up overshoot
    time, vout = curves["release"]["tt"]
    print("release", time[0], time[-1], vout[0], vout.max())
    assert (time[0], time[-1]) == pytest.approx((1.0, 22.0), abs=2e-3)
    assert vout[0] == pytest.approx(2e-3, abs=1e-6)
    assert vout.max() == pytest.approx(1.835, abs=1e-3)
    assert curves["release"]["ss_cold"][1][0] == pytest.approx(0.5e-3, abs=1e-6)
    pd = curves["release"]["PD"][1]
    assert (pd[0], pd[-1]) == pytest.approx((1.8, 0.0), abs=1e-6)

    # Check the entry starts regulated and falls to the final power-down level
    time, vout = curves["entry"]["tt"]
    print("entry", time[0], time[-1], vout[0], vout[-1])
    assert (time[0], time[-1]) == pytest.approx((29.0, 36.0), abs=2e-3)
    assert vout[0] == pytest.approx(1.803, abs=1e-4)
    assert vout[-1] == pytest.approx(0.0, abs=1e-6)
    assert curves["entry"]["ss_cold"][1][-1] == pytest.approx(1e-3, abs=1e-6)
    pd = curves["entry"]["PD"][1]
    assert (pd[0], pd[-1]) == pytest.approx((0.0, 1.8), abs=1e-6)


def test_function_without_a_power_down_entry_fails(spec, tmp_path):
    function_file(spec / "function" / "ss_cold", function_run(final_power_down=False))
    with pytest.raises(DataError, match="falling then rising"):
        plots.function(spec, tmp_path, "caption")


def test_function_needs_tt(spec, tmp_path, capsys):
    shutil.rmtree(spec / "function" / "tt")
    assert draw(spec, "function") == 1
    assert "function.txt: data file not found" in capsys.readouterr().err


def test_garbled_file_fails(spec, tmp_path):
    path = spec / "function" / "tt" / "function.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        plots.function(spec, tmp_path, "caption")
    assert draw(spec, "function") == 1


# Model burst

@pytest.mark.parametrize("dips, corner, at_us, depth_mv", [
    ({"tt": [(5e-6, 0.040, 100e-9)], "ss_cold": [(8e-6, 0.030, 100e-9)],
      "ff_hot": [(3e-6, 0.020, 100e-9), (12e-6, 0.060, 100e-9)]}, "ff_hot", 12.0, 60.0),
    ({"tt": [(5e-6, 0.040, 100e-9)], "ss_cold": [(8e-6, 0.030, 100e-9)],
      "ff_hot": [(3e-6, 0.060, 100e-9), (12e-6, 0.020, 100e-9)]}, "ff_hot", 3.0, 60.0),
    ({"tt": [(15e-6, 0.070, 100e-9), (6e-6, 0.025, 100e-9)], "ss_cold": [(8e-6, 0.030, 100e-9)],
      "ff_hot": [(3e-6, 0.050, 100e-9)]}, "tt", 15.0, 70.0),
    ({"tt": [(4e-6, 0.030, 100e-9)], "ss_cold": [(8e-6, 0.035, 100e-9)],
      "ff_hot": [(3e-6, 0.020, 100e-9)]}, "ss_cold", 8.0, 35.0),
])
def test_burst_picks_the_worst_dip(tmp_path, dips, corner, at_us, depth_mv):
    spec = tmp_path / "spec"
    burst_tree(spec, dips)
    curves = plots.burst(spec, tmp_path, "caption")
    worst, at, depth = curves["worst"]
    print("worst dip", worst, at, depth)
    assert worst == corner
    assert at == pytest.approx(at_us, abs=1e-6)
    assert depth == pytest.approx(depth_mv, abs=1e-3)

    # Check the enlarged window is centred on the dip and holds its bottom
    for name in plots.CORNERS:
        time, vout = curves["dip"][name]
        assert (time[0], time[-1]) == pytest.approx((at_us - 0.3, at_us + 0.3), abs=2e-3)
    time, vout = curves["dip"][corner]
    level = 1800.0 + 5.0 * plots.CORNERS.index(corner)
    assert vout.min() == pytest.approx(level - depth_mv, abs=1e-3)

    # Check the load is drawn in mA and VOUT in mV over the whole record
    time, current = curves["current"]
    assert (current.min(), current.max()) == pytest.approx((0.05, 5.0))
    assert curves["vout"]["tt"][1][0] == pytest.approx(1800.0)
    assert time[-1] == pytest.approx(20.0)


def test_burst_window_stays_inside_the_record(tmp_path):
    spec = tmp_path / "spec"
    burst_tree(spec, {"tt": [(19.9e-6, 0.040, 50e-9)], "ss_cold": [], "ff_hot": [(5e-6, 0.010, 50e-9)]})
    curves = plots.burst(spec, tmp_path, "caption")
    time, _ = curves["dip"]["tt"]
    assert (time[0], time[-1]) == pytest.approx((19.6, 20.0), abs=2e-3)


def test_burst_fails_on_a_missing_or_garbled_record(tmp_path, capsys):
    spec = tmp_path / "spec"
    burst_tree(spec, {corner: [(5e-6, 0.040, 100e-9)] for corner in plots.CORNERS})
    path = spec / "model" / "ff_hot" / "burst.txt"
    path.write_text(path.read_text().replace("i(vsense)", "i(vload)", 1))
    with pytest.raises(DataError, match="no column i\\(vsense\\)"):
        plots.burst(spec, tmp_path, "caption")
    path.unlink()
    assert draw(spec, "burst") == 1
    assert "burst.txt: data file not found" in capsys.readouterr().err


# Layout picture

def synthetic_gds(folder, sizes):
    import gdstk

    for name, (width, height) in sizes.items():
        library = gdstk.Library()
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), (width, height), layer=68, datatype=20))
        library.write_gds(folder / f"{name}.gds")


def layout_png(*args):
    if not SYSTEM_PYTHON.exists() or subprocess.run(
            [SYSTEM_PYTHON, "-c", "import klayout.lay"], capture_output=True).returncode:
        pytest.fail("the layout picture needs the klayout module in /usr/bin/python3, which has none")
    return subprocess.run([SYSTEM_PYTHON, ROOT / "layout" / "png.py", *map(str, args)],
                          capture_output=True, text=True)


def test_layout_row_keeps_one_scale(tmp_path):
    sizes = {"alpha": (100.0, 50.0), "beta": (20.0, 50.0), "gamma": (40.0, 100.0)}
    synthetic_gds(tmp_path, sizes)
    result = layout_png(*sizes, "--gds", tmp_path, "--out", tmp_path / "row.png")
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    # Find each block as the coloured columns and rows, apart from the black names and white ground
    image = matplotlib.image.imread(tmp_path / "row.png")[:, :, :3]
    coloured = ~np.all(image > 0.95, axis=2) & ~np.all(image < 0.05, axis=2)
    columns = np.flatnonzero(coloured.any(axis=0))
    runs = np.split(columns, np.flatnonzero(np.diff(columns) > 1) + 1)
    widths = [run[-1] - run[0] + 1 for run in runs]
    heights = [np.ptp(np.flatnonzero(coloured[:, run].any(axis=1))) + 1 for run in runs]
    print("widths", widths, "heights", heights)
    assert len(runs) == 3
    scale = widths[0] / 100.0
    assert widths[1:] == pytest.approx([20.0 * scale, 40.0 * scale], abs=2)
    assert heights == pytest.approx([50.0 * scale, 50.0 * scale, 100.0 * scale], abs=2)
    assert np.all(image < 0.05, axis=2)[-int(20 * scale):].any()


def test_layout_single_block_and_missing_block(tmp_path):
    synthetic_gds(tmp_path, {"alpha": (100.0, 50.0)})
    result = layout_png("alpha", "--gds", tmp_path, "--out", tmp_path / "alpha.png", "--size", "400")
    assert result.returncode == 0, result.stderr
    assert matplotlib.image.imread(tmp_path / "alpha.png").shape[:2] == (200, 400)

    result = layout_png("alpha", "beta", "--gds", tmp_path, "--out", tmp_path / "row.png")
    assert result.returncode != 0
    assert "beta.gds not found, run make layout first" in result.stderr
    assert not (tmp_path / "row.png").exists()
