# Verilog-A model operating point tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nahlo import model  # noqa: E402
from test_model import PASS, REST, TEMP, VDD, VPUMP, characterisation, into_vout  # noqa: E402

DECK = """* Nahlo model operating point
.include nahlo_ldo.mod
.temp {temp}
Vvin vin 0 {vin}
NREG vin vout 0 nahlo_ldo
Iload vout 0 {load}
.control
pre_osdi nahlo_ldo.osdi
op
echo "vout = $&v(vout)"
echo "pg = $&v(nreg#pg)"
.endc
.end
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """Compile the model and write the card of the synthetic characterisation."""
    folder = tmp_path_factory.mktemp("va")
    params, _ = model.extract(characterisation(folder / "data"), REST, VDD, TEMP, VPUMP)
    (folder / "nahlo_ldo.mod").write_text(model.model_card(params))
    result = subprocess.run(["openvaf", str(model.SOURCE), "-o", str(folder / "nahlo_ldo.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"openvaf failed: {result.stderr[-400:]}"
    return folder, params


def operating_point(folder, vin, load):
    (folder / "op.sp").write_text(DECK.format(temp=TEMP, vin=vin, load=load))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-400:]
    values = dict(re.findall(r"^(vout|pg) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(values) == {"vout", "pg"}, result.stdout[-400:]
    print(f"op at VIN {vin} V, {load * 1e3:g} mA: VOUT {values['vout']} V, PG {values['pg']} V")
    return float(values["vout"]), float(values["pg"])


def test_rest_point_is_the_characterised_one(compiled):
    folder, params = compiled

    # At the load that balances the tables at rest, the model must sit at the rest point
    ipass = model.ekv_current(REST["pg_rest"], REST["vout_rest"], VDD, PASS,
                              model.BOLTZMANN_OVER_Q * (TEMP + 273.15))
    vout, pg = operating_point(folder, VDD, float(ipass + into_vout(0.0)))
    assert vout == pytest.approx(REST["vout_rest"], abs=2e-3)
    assert pg == pytest.approx(REST["pg_rest"], abs=5e-3)


def test_heavy_load_and_low_vin_stay_physical(compiled):
    folder, _ = compiled
    for vin in (VDD, 2.05):
        vout, pg = operating_point(folder, vin, 5e-3)
        assert 1.5 < vout < min(vin, 1.9)
        assert REST["pg_rest"] < pg < VPUMP
