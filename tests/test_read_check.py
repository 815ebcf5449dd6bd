# Tests of the read judgement
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import read_check as check  # noqa: E402
import readplan as plan  # noqa: E402

ADDRESSES = list(range(100, 132))
AFTER, BEFORE = +2e-9, -2e-9
STEP = 10e-9
PIN_DELAY = 50e-9


def statics_for(differences, vin=0.6):
    """Static outputs whose pair differences are the given ones, in volts."""
    table = {}
    for pair, difference in enumerate(differences):
        table[ADDRESSES[2 * pair]] = (0.6, vin)
        table[ADDRESSES[2 * pair + 1]] = (0.6 + difference, vin)
    return table


def synthetic(statics, offset, bits, flags, volts=1.2, current=100e-6, vin=0.6, aout_error=0.0, vin_late=None):
    """A clean read whose pins show the given bits and flags 50 ns after each latch."""
    end = plan.stop(offset)
    count = int(end / STEP) + 1
    time = [index * STEP for index in range(count)]
    start = plan.first_pair(offset)

    def pin(values, when):
        level = 0
        for pair in range(plan.PAIRS):
            if when >= plan.pair_times(offset, pair)["latch"] + PIN_DELAY:
                level = values[pair]
        return level * volts

    def aout(when):
        value = 0.6
        for pair in range(plan.PAIRS):
            times = plan.pair_times(offset, pair)
            if when >= times["first"]:
                value = statics[ADDRESSES[2 * pair]][0]
            if when >= times["second"]:
                value = statics[ADDRESSES[2 * pair + 1]][0]
        return value + aout_error

    def vin_at(when):
        return vin_late if vin_late is not None and when < start + 2 * plan.PERIOD else vin

    columns = {
        "v(bit)": [pin(bits, t) for t in time],
        "v(flag)": [pin(flags, t) for t in time],
        "v(rstn)": [volts if t >= start - 1e-9 else 0 for t in time],
        "v(xdut.aout)": [aout(t) for t in time],
        "v(xdut.vin)": [vin_at(t) for t in time],
        "v(xdut.vdda)": [volts - 0.01 for _ in time],
        "v(xdut.vddd)": [volts - 0.01 for _ in time],
        "vsup#branch": [-current for _ in time],
        "vpin#branch": [10e-6 for _ in time],
    }
    return check.Waves(time, columns)


DIFFERENCES = [0.3, -0.3, 0.1, -0.1, 0.004, -0.004, 0.02, -0.02, 0.07, -0.07, 0.2, -0.2, 0.045, -0.055, 0.5, -0.5]


def truth(differences, margin=plan.MARGIN):
    return [int(d > 0) for d in differences], [int(abs(d) < margin) for d in differences]


def test_clean_read_has_no_error_and_known_wake():
    print("checking a clean read")
    statics = statics_for(DIFFERENCES)
    bits, flags = truth(DIFFERENCES)
    result = check.judge_read(synthetic(statics, AFTER, bits, flags), statics, ADDRESSES, AFTER, 1.2)
    assert result["errors"] == []
    latch = plan.pair_times(AFTER, 0)["latch"]
    assert result["wake"] == pytest.approx(latch + PIN_DELAY - plan.pd_fall(AFTER), abs=STEP)
    assert result["wake"] == pytest.approx(4.048e-6, abs=STEP)
    assert result["current"] == pytest.approx(110e-6, rel=1e-3)


def test_wake_for_pd_before_an_edge_is_one_cycle_shorter():
    statics = statics_for(DIFFERENCES)
    bits, flags = truth(DIFFERENCES)
    result = check.judge_read(synthetic(statics, BEFORE, bits, flags), statics, ADDRESSES, BEFORE, 1.2)
    assert result["wake"] == pytest.approx(3.052e-6, abs=STEP)


def test_swapped_bit_and_sign_are_errors():
    print("checking swapped bits")
    statics = statics_for(DIFFERENCES)
    bits, flags = truth(DIFFERENCES)
    bits[0] = 1 - bits[0]
    result = check.judge_read(synthetic(statics, AFTER, bits, flags), statics, ADDRESSES, AFTER, 1.2)
    assert len(result["errors"]) == 1 and result["errors"][0].startswith("pair 0: bit")
    negated = statics_for([-d for d in DIFFERENCES])
    result = check.judge_read(synthetic(negated, AFTER, *truth(DIFFERENCES)), negated, ADDRESSES, AFTER, 1.2)
    assert len(result["errors"]) == plan.PAIRS


def test_first_wrong_bit_moves_wake_by_a_pair():
    statics = statics_for(DIFFERENCES)
    bits, flags = truth(DIFFERENCES)
    bits[0] = 1 - bits[0]
    result = check.judge_read(synthetic(statics, AFTER, bits, flags), statics, ADDRESSES, AFTER, 1.2)

    # Pair 1 reads 0 after a wrong 0, so no pin moves and its latch edge counts
    assert result["wake"] == pytest.approx(plan.pair_times(AFTER, 1)["latch"] - plan.pd_fall(AFTER), abs=STEP)
    assert result["wake"] == pytest.approx(5.998e-6, abs=STEP)


def test_unsettled_vin_moves_wake():
    statics = statics_for(DIFFERENCES)
    bits, flags = truth(DIFFERENCES)
    result = check.judge_read(synthetic(statics, AFTER, bits, flags, vin_late=0.6 + 3e-3), statics, ADDRESSES, AFTER, 1.2)
    assert result["wake"] == pytest.approx(4.048e-6 + 2 * plan.PERIOD, abs=STEP)


def test_flags_inside_the_guard_band_are_not_judged():
    statics = statics_for(DIFFERENCES)
    bits, flags = truth(DIFFERENCES)
    flags[12] = 1 - flags[12]  # 45 mV lies between 0.75 and 1.25 times 50 mV
    result = check.judge_read(synthetic(statics, AFTER, bits, flags), statics, ADDRESSES, AFTER, 1.2)
    assert result["errors"] == []
    flags[6] = 1 - flags[6]  # 20 mV is inside 0.75 times the margin
    result = check.judge_read(synthetic(statics, AFTER, bits, flags), statics, ADDRESSES, AFTER, 1.2)
    assert len(result["errors"]) == 1 and "flag" in result["errors"][0]


def test_settling_error_is_measured():
    statics = statics_for(DIFFERENCES)
    result = check.judge_read(synthetic(statics, AFTER, *truth(DIFFERENCES), aout_error=1.5e-3), statics, ADDRESSES, AFTER, 1.2)
    assert result["settle"] == pytest.approx(1.5e-3, rel=1e-6)


def judged_read(**changes):
    bits, flags = truth(DIFFERENCES)
    return {"bits": bits, "flags": flags, "errors": [], "settle": 1e-4, "vin_step": 1e-6, "vdda_step": 1e-6,
            "differences": DIFFERENCES, "wake": 4e-6, "current": 2e-4, **changes}


def test_figures_take_the_worst_in_either_order():
    print("checking worst-case picks")
    enrolled = judged_read()
    bits, flags = enrolled["bits"], enrolled["flags"]
    flipped = {"bits": [1 - b for b in bits], "flags": flags, "vin_step": 3e-6, "vdda_step": 2e-6}
    one_flip = {"bits": [1 - bits[0]] + bits[1:], "flags": flags, "vin_step": 2e-6, "vdda_step": 5e-6}
    for order in ([flipped, one_flip], [one_flip, flipped]):
        result = check.figures(enrolled, enrolled, order)
        assert result["flips"] == flags.count(0)
        assert result["valid_bits"] == flags.count(0)
        assert result["vin_step_uv"] == pytest.approx(3)
        assert result["vdda_step_uv"] == pytest.approx(5)
        assert result["settle_err_mv"] == pytest.approx(0.1)
        assert result["wake_us"] == pytest.approx(4)
        assert result["active_ua"] == pytest.approx(200)
        assert result["min_diff_mv"] == pytest.approx(4)


def test_figures_come_from_the_judged_read():
    print("checking that function, wake and current come from the judged read")
    enrolled = judged_read()
    judged = judged_read(errors=["x", "y"], wake=4.5e-6, current=3e-4, settle=3e-4)
    result = check.figures(judged, enrolled, [judged, enrolled])
    assert result["errors"] == 2
    assert result["wake_us"] == pytest.approx(4.5)
    assert result["active_ua"] == pytest.approx(300)
    assert result["settle_err_mv"] == pytest.approx(0.3)
    assert result["flips"] == 0
    assert check.figures(judged_read(wake=None), enrolled, [enrolled])["wake_us"] == float("inf")


def test_a_single_read_gives_no_flips():
    result = check.figures(judged_read(errors=["x"]))
    assert "flips" not in result
    assert result["errors"] == 1 and result["wake_us"] == pytest.approx(4)
    assert result["valid_bits"] == truth(DIFFERENCES)[1].count(0)


def test_corner_read_is_found_by_supply_and_temperature():
    print("checking the choice of the judged read")
    assert plan.corner_read(1.2, 27) == 0
    assert plan.CONDITIONS[plan.corner_read(1.08, -40)][0] == "low_cold"
    assert plan.CONDITIONS[plan.corner_read(1.32, 125)][0] == "high_hot"
    with pytest.raises(ValueError):
        plan.corner_read(1.2, 125)


def test_flagged_bits_do_not_count_as_flips():
    bits, flags = truth(DIFFERENCES)
    enrolled = {"bits": bits, "flags": flags}
    again = [1 - b if f else b for b, f in zip(bits, flags)]
    assert check.flips(enrolled, {"bits": again}) == 0


def test_missing_and_garbled_inputs_fail(tmp_path):
    print("checking bad inputs")
    with pytest.raises(check.ReadError):
        check.read_waves(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time " + " ".join(check.COLUMNS) + "\n 0 1 2 x\n")
    with pytest.raises(check.ReadError):
        check.read_waves(garbled)
    renamed = tmp_path / "renamed.txt"
    renamed.write_text(" time v(other)\n 0 1\n 1 2\n")
    with pytest.raises(check.ReadError):
        check.read_waves(renamed)
    statics = tmp_path / "static.txt"
    hold = plan.STATIC_HOLD
    rows = [" time " + " ".join(check.STATIC_COLUMNS), " 0 0 0"]
    for visit in range(32):
        start, end = plan.static_sample(visit) + 10e-9 - hold, plan.static_sample(visit) + 10e-9
        final = f"{0.1 + visit / 100:.4f} 0.6"
        rows += [f" {start + 1e-9:.6e} 0.5 0.6", f" {start + 0.5 * hold:.6e} {final}", f" {end:.6e} {final}"]
    statics.write_text("\n".join(rows) + "\n")
    table = check.read_statics(statics, ADDRESSES)
    assert table[ADDRESSES[31]][0] == pytest.approx(0.41, abs=1e-6)
    assert table[ADDRESSES[0]][0] == pytest.approx(0.1, abs=1e-6)

    # Check that every first address is visited before any second one
    assert table[ADDRESSES[2]][0] == pytest.approx(0.11, abs=1e-6)
    assert table[ADDRESSES[1]][0] == pytest.approx(0.26, abs=1e-6)
    statics.write_text("\n".join(rows[:-3]) + "\n")
    with pytest.raises(check.ReadError):
        check.read_statics(statics, ADDRESSES)
    statics.write_text("\n".join(rows[:5] + [" 3.5e-6 zero 0.6"] + rows[6:]) + "\n")
    with pytest.raises(check.ReadError):
        check.read_statics(statics, ADDRESSES)


def test_main_fails_on_an_empty_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert check.main() == 1


def test_reading_a_written_file(tmp_path):
    statics = statics_for(DIFFERENCES)
    waves = synthetic(statics, AFTER, *truth(DIFFERENCES))
    path = tmp_path / "read0.txt"
    rows = [" time " + " ".join(check.COLUMNS)]
    rows += [" ".join(f"{v:.9e}" for v in [t] + [waves.columns[n][i] for n in check.COLUMNS]) for i, t in enumerate(waves.time)]
    path.write_text("\n".join(rows) + "\n")
    again = check.read_waves(path)
    assert again.at("v(bit)", plan.pair_times(AFTER, 0)["latch"] + 0.4e-6) == pytest.approx(1.2 * truth(DIFFERENCES)[0][0])


def test_main_needs_the_corner_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert check.main() == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    assert check.main() == 1


def test_main_judges_the_corner_read_and_counts_flips(tmp_path, monkeypatch, capsys):
    print("checking a whole run folder at ss")
    statics = statics_for(DIFFERENCES)
    bits, flags = truth(DIFFERENCES)
    rows = [" time " + " ".join(check.STATIC_COLUMNS), " 0 0.6 0.6"]
    for visit, position in enumerate(plan.static_order(len(ADDRESSES))):
        when = plan.static_sample(visit)
        aout = statics[ADDRESSES[position]][0]
        rows += [f" {when - 1e-9:.9e} {aout:.6f} 0.6", f" {when + 1e-9:.9e} {aout:.6f} 0.6"]
    (tmp_path / "static.txt").write_text("\n".join(rows) + "\n")
    flipped = list(bits)
    valid = flags.index(0)
    flipped[valid] = 1 - flipped[valid]
    for index, (name, volts, _, offset) in enumerate(plan.CONDITIONS):
        waves = synthetic(statics, offset, flipped if name == "high_hot" else bits, flags, volts=volts)
        lines = [" time " + " ".join(check.COLUMNS)]
        lines += [" ".join(f"{v:.9e}" for v in [t] + [waves.columns[n][i] for n in check.COLUMNS]) for i, t in enumerate(waves.time)]
        (tmp_path / f"read{index}.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(check.plan, "challenge", lambda: ADDRESSES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert check.main(["--reread"]) == 0
    printed = capsys.readouterr().out
    assert "judging read 1 (low_cold" in printed
    assert "errors = 0" in printed and "flips = 1" in printed
    assert f"valid_bits = {flags.count(0)}" in printed
