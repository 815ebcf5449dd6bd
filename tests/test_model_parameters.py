# gorkey model parameter tests
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_params  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCALARS = {name: 0.0 for name in model_params.SCALARS} | {"margin25": 0.025, "margin50": 0.05}


def curve_case():
    table = model_params.read_table(CASES / "model_curve.txt", ["v-sweep", "v(aout)", "v(rep)"])
    return model_params.curve(table["v-sweep"], table["v(aout)"]), model_params.curve(table["v-sweep"], table["v(rep)"])


def write_case(path, offsets=None):
    cell, replica = curve_case()
    offsets = offsets or [0.001 * (index - 128) for index in range(256)]
    model_params.write(path, SCALARS, cell, replica, offsets, [0.0] * 6)
    return cell, offsets


def test_curve_reads_back_exactly(tmp_path):
    print("writing and reading the gain-9 test curve")
    cell, offsets = write_case(tmp_path / "case.params")
    back = model_params.read(tmp_path / "case.params")
    assert back["cell_curve"] == cell
    assert back["offsets"] == offsets
    assert model_params.interpolate(back["cell_curve"], 0.75) == pytest.approx(0.85)
    assert model_params.interpolate(back["cell_curve"], 0.77) == pytest.approx(0.67)
    slope = (model_params.interpolate(back["cell_curve"], 0.77) - model_params.interpolate(back["cell_curve"], 0.75)) / 0.02
    assert slope == pytest.approx(-9.0)


def test_path_offset_known_answer():
    print("on the gain-9 curve, a path 90 mV above the nominal output sits 10 mV lower in vin")
    cell, _ = curve_case()
    assert model_params.path_offset(0.76, 0.85, cell) == pytest.approx(0.010)
    assert model_params.path_offset(0.76, 0.67, cell) == pytest.approx(-0.010)
    assert model_params.path_offset(0.76, 0.76, cell) == pytest.approx(0.0, abs=1e-12)
    assert model_params.interpolate(cell, 0.76 - model_params.path_offset(0.76, 0.85, cell)) == pytest.approx(0.85)


def test_path_offset_rejects_bad_input():
    print("an output beyond the curve, a rising curve or a garbled output must fail")
    cell, _ = curve_case()
    with pytest.raises(model_params.ParameterError):
        model_params.path_offset(0.76, 1.5, cell)
    with pytest.raises(model_params.ParameterError):
        model_params.path_offset(0.76, 0.7, [(0.7, 0.5), (0.8, 0.9)])
    with pytest.raises(TypeError):
        model_params.path_offset(0.76, None, cell)
    with pytest.raises(model_params.ParameterError):
        model_params.path_offset(0.76, float("nan"), cell)


def test_trip_follows_the_amplifier_offset():
    print("the gain-9 replica trips at 0.76 V less a tenth of the amplifier offset")
    _, replica = curve_case()
    vin, out = zip(*replica)
    assert model_params.trip(vin, out) == pytest.approx(0.76)
    assert model_params.trip(vin, out, 0.010) == pytest.approx(0.759)
    assert model_params.trip(vin, out, -0.010) == pytest.approx(0.761)
    with pytest.raises(model_params.ParameterError):
        model_params.trip(vin, out, 1.0)
    with pytest.raises(model_params.ParameterError):
        model_params.trip(vin, out[:-1])
    with pytest.raises(model_params.ParameterError):
        model_params.trip([0.7], [0.7])


def test_detector_residue_signs():
    print("an up threshold above the margin and a down threshold inside it")
    residues = model_params.detector_residues({"up25": 0.0255, "down25": -0.0245, "up50": 0.0505, "down50": -0.0495},
                                              {"25": 0.025, "50": 0.05})
    assert residues["residue_up25"] == pytest.approx(-0.0005)
    assert residues["residue_down25"] == pytest.approx(-0.0005)
    with pytest.raises(model_params.ParameterError):
        model_params.detector_residues({"up25": -0.025, "down25": 0.025, "up50": 0.05, "down50": -0.05}, {"25": 0.025, "50": 0.05})


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_params.read(tmp_path / "absent.params")
    with pytest.raises(FileNotFoundError):
        model_params.read_table(tmp_path / "absent.txt", ["v-sweep"])


def test_garbled_files_fail(tmp_path):
    path = tmp_path / "case.params"
    write_case(path)
    text = path.read_text()
    for damage in (text.replace("offset 17 ", "offset 17 x"), text.replace("margin25", "margin2"),
                   "\n".join(line for line in text.splitlines() if not line.startswith("offset 255 ")),
                   text.replace(model_params.TITLE, "# another file")):
        path.write_text(damage)
        with pytest.raises(model_params.ParameterError):
            model_params.read(path)
    table = tmp_path / "curve.txt"
    table.write_text((CASES / "model_curve.txt").read_text().replace("5.800000000e-01 5.8", "nope 5.8"))
    with pytest.raises(model_params.ParameterError):
        model_params.read_table(table, ["v-sweep", "v(aout)"])


def test_curve_that_does_not_rise_fails():
    with pytest.raises(model_params.ParameterError):
        model_params.curve([0.7, 0.7, 0.8], [1.0, 0.9, 0.8])


def test_missing_log_value_fails():
    text = "v(g0) = 6.0e-01\nv(g1) = 6.1e-01\n"
    assert model_params.log_values(text, ["v(g0)", "v(g1)"]) == {"v(g0)": 0.6, "v(g1)": 0.61}
    with pytest.raises(model_params.ParameterError):
        model_params.log_values(text, ["v(g0)", "v(g2)"])
