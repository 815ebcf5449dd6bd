# Tests of the resolution case
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import read_check as check  # noqa: E402
import readplan as plan  # noqa: E402
import resolution  # noqa: E402

GRID = 10e-3
STEP = 10e-9
PIN_DELAY = 50e-9


def die():
    """Static outputs 10 mV apart, shuffled over the addresses."""
    return {address: 0.3 + GRID * (address * 97 % resolution.CELLS) for address in range(resolution.CELLS)}


def plant(outputs, first, second, difference):
    outputs[first] = outputs[second] + difference


def write(path, columns, rows):
    lines = [" ".join(["time", *columns])] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_static(path, addresses, outputs):
    """A quasi-static run that holds each address for one hold, in the run's visiting order."""
    visits = [addresses[position] for position in plan.static_order(len(addresses))]
    rows = [(0.0, outputs[visits[0]], 0.6)]
    for visit, address in enumerate(visits):
        start = plan.STATIC_WAKE + visit * plan.STATIC_HOLD
        end = start + plan.STATIC_HOLD
        rows += [(start + 1e-9, outputs[address], 0.6), (end - 1e-9, outputs[address], 0.6)]
    write(path, check.STATIC_COLUMNS, rows)


def write_read(path, pair, outputs, bit, flag, length=None):
    """A clean one-pair read whose pins show bit and flag shortly after the latch."""
    name, volts, _, offset = resolution.ENROLL[0]
    times = plan.pair_times(offset, 0)
    start, end = plan.first_pair(offset), length or plan.stop(offset, 1)
    rows = []
    for step in range(int(end / STEP) + 1):
        time = step * STEP
        shown = time >= times["latch"] + PIN_DELAY
        aout = outputs[pair[1]] if time >= times["second"] else outputs[pair[0]]
        rows.append((time, bit * volts * shown, flag * volts * shown, volts * (time >= start - 1e-9), aout, 0.6,
                     volts - 0.01, volts - 0.01, -100e-6, 10e-6))
    write(path, check.COLUMNS, rows)


def fake_simulator(outputs, bit=None, flag=1, garble=None, length=None):
    """Stands in for ngspice: writes what the decks would write for the given die."""
    def simulate(folder, name, text):
        if name == "sweep":
            if garble != "sweep_missing":
                write_static(folder / "static.txt", resolution.SWEEP, outputs)
            if garble == "sweep_garbled":
                (folder / "static.txt").write_text("time v(xdut.aout) v(xdut.vin)\n0 0.6 0.6\n1e-6 overflow 0.6\n")
            return 1.0
        pair = [int(word) for word in re.search(r"cells (\d+) and (\d+)", text).groups()]
        read_outputs = dict(outputs)
        if garble == "other_die":
            read_outputs[pair[1]] += 1e-3
        write_static(folder / "static.txt", pair, read_outputs)
        expected = int(outputs[pair[1]] > outputs[pair[0]])
        if garble != "read_missing":
            write_read(folder / "read0.txt", pair, read_outputs, expected if bit is None else bit, flag, length)
        if garble == "read_columns":
            text = (folder / "read0.txt").read_text().split("\n")
            (folder / "read0.txt").write_text("\n".join(["time v(bit) v(flag)", *text[1:]]))
        if garble == "crash":
            raise resolution.SimulationError("ngspice stopped with code 1 on read.sp")
        return 1.0
    return simulate


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.mark.parametrize("difference", [2.5e-3, 4.5e-3])
@pytest.mark.parametrize("first, second", [(37, 200), (200, 37)])
def test_closest_pair_above_the_floor_is_found(first, second, difference):
    print(f"planting {difference * 1e3:g} mV between cells {first} and {second}")
    outputs = die()
    plant(outputs, first, second, difference)
    plant(outputs, 90, 12, 1e-3)
    assert resolution.closest_pair(outputs) == (37, 200)


def test_pair_under_the_floor_is_passed_over():
    print("checking that a 1.9 mV pair loses to a 2.1 mV one")
    outputs = die()
    plant(outputs, 5, 6, 1.9e-3)
    plant(outputs, 140, 17, 2.1e-3)
    assert resolution.closest_pair(outputs) == (17, 140)


@pytest.mark.parametrize("low, high", [(0.600, 0.605), (0.605, 0.600)])
def test_unequal_values_keep_address_order(low, high):
    print(f"checking cells 3 and 8 at {low} V and {high} V")
    assert resolution.closest_pair({8: high, 3: low}) == (3, 8)


def test_no_pair_above_the_floor_raises():
    print("checking a die whose cells all lie within 2 mV")
    with pytest.raises(check.ReadError):
        resolution.closest_pair({address: 0.6 + 5e-6 * address for address in range(resolution.CELLS)})


def test_sweep_deck_keeps_only_the_static_run():
    print("checking the sweep deck")
    text = resolution.sweep_deck(".include header.spice")
    assert "wrdata static.txt" in text
    assert "read0.txt" not in text
    assert text.count("\ntran ") == 1


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_right_read_has_no_error(signoff_run, monkeypatch, capsys, order):
    print(f"checking a right read of a {order} pair")
    outputs = die()
    plant(outputs, 200, 37, 3e-3 if order == "falling" else -3e-3)
    monkeypatch.setattr(resolution, "simulate", fake_simulator(outputs))
    assert resolution.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["resolution_errors"] == 0
    assert found["first_address"] == 37 and found["second_address"] == 200
    assert found["pair_diff_mv"] == pytest.approx(3, abs=1e-6)


@pytest.mark.parametrize("bit, flag, errors", [(0, 1, 1), (1, 0, 1), (0, 0, 2)])
def test_wrong_bit_and_flag_are_counted(signoff_run, monkeypatch, capsys, bit, flag, errors):
    print(f"checking a read of bit {bit} flag {flag} where 1 and 1 are right")
    outputs = die()
    plant(outputs, 200, 37, 3e-3)
    monkeypatch.setattr(resolution, "simulate", fake_simulator(outputs, bit=bit, flag=flag))
    assert resolution.main() == 0
    assert figures(capsys.readouterr().out)["resolution_errors"] == errors


@pytest.mark.parametrize("garble", ["sweep_missing", "sweep_garbled", "read_missing", "read_columns", "crash", "other_die"])
def test_bad_simulator_output_fails_the_command(signoff_run, monkeypatch, capsys, garble):
    print(f"checking that {garble.replace('_', ' ')} fails the command")
    outputs = die()
    plant(outputs, 200, 37, 3e-3)
    monkeypatch.setattr(resolution, "simulate", fake_simulator(outputs, garble=garble))
    assert resolution.main() == 1
    out = capsys.readouterr().out
    assert "Error: resolution:" in out
    assert "resolution_errors" not in figures(out)


def test_short_read_fails_the_command(signoff_run, monkeypatch, capsys):
    print("checking that a read cut short before the latch fails the command")
    outputs = die()
    plant(outputs, 200, 37, 3e-3)
    monkeypatch.setattr(resolution, "simulate", fake_simulator(outputs, length=5e-6))
    assert resolution.main() == 1
    assert "outside the run" in capsys.readouterr().out


def test_command_outside_signoff_exits_non_zero(tmp_path):
    print("running the command without a signoff environment")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(plan.ROOT / "benches" / "resolution.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stdout
