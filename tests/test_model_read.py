# gorkey model read tests
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_params  # noqa: E402
import readplan  # noqa: E402
from test_model_parameters import SCALARS, curve_case  # noqa: E402

SOURCES = [ROOT / "benches" / "model" / "gorkey_read_tb.sv"] + [ROOT / "model" / f"gorkey_{block}.sv" for block in
                                                              ("model", "power", "regulator", "array", "extractor", "detector")]


def read(tmp_path, offsets, scalars=SCALARS):
    cell, replica = curve_case()
    model_params.write(tmp_path / "case.params", scalars, cell, replica, offsets, [0.0] * 6)
    addresses = readplan.challenge()
    (tmp_path / "challenge.hex").write_text("".join(f"{address:02x}\n" for address in addresses))
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(tmp_path / "model.vvp"), *map(str, SOURCES)], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+gorkey_params={tmp_path / 'case.params'}",
                           f"+challenge={tmp_path / 'challenge.hex'}", "+msel=1"], capture_output=True, text=True)
    pairs = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("pair ")]
    return done.returncode, addresses, [(float(a), float(b), int(c), int(d)) for a, b, c, d in pairs]


def test_bits_follow_the_offsets(tmp_path):
    print("cells alternate +-5 mV, so every pair differs by 90 mV through gain 9")
    addresses = readplan.challenge()
    offsets = [0.0] * 256
    for index, address in enumerate(addresses):
        offsets[address] = 0.005 if (index // 2) % 2 == (index % 2) else -0.005
    code, _, pairs = read(tmp_path, offsets)
    assert code == 0 and len(pairs) == 16
    for index, (first, second, bit, flag) in enumerate(pairs):
        assert second - first == pytest.approx(0.09 if index % 2 else -0.09, abs=1e-6)
        assert bit == index % 2
        assert flag == 0


def test_small_difference_is_flagged(tmp_path):
    print("a 2 mV offset step gives -18 mV at aout, inside the 50 mV margin")
    addresses = readplan.challenge()
    offsets = [0.0] * 256
    for index, address in enumerate(addresses):
        offsets[address] = -0.002 * (index % 2)
    code, _, pairs = read(tmp_path, offsets)
    assert code == 0
    assert [pair[3] for pair in pairs] == [1] * 16
    assert [pair[2] for pair in pairs] == [0] * 16


def test_garbled_parameters_fail(tmp_path):
    code, _, _ = read(tmp_path, [0.0] * 256)
    assert code == 0
    path = tmp_path / "case.params"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("residue_bit")) + "\n")
    done = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+gorkey_params={path}",
                           f"+challenge={tmp_path / 'challenge.hex'}"], capture_output=True, text=True)
    assert done.returncode != 0
    done = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+gorkey_params={tmp_path / 'absent.params'}",
                           f"+challenge={tmp_path / 'challenge.hex'}"], capture_output=True, text=True)
    assert done.returncode != 0
