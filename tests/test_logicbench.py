from pathlib import Path

import pytest

from hilowell import logicbench as lb
from hilowell.logicbench import BenchError

CASES = Path(__file__).parent / "cases" / "logic"
NAND = {"a0b0": 1, "a0b1": 1, "a1b1": 0, "a1b0": 1}


def synthetic(override=None, supply=1.2):
    """A run.log of the logic bench with every output at its rail, unless overridden."""
    override = override or {}
    lines = [f"supply {supply}"]
    for case, expected in NAND.items():
        volts = override.get(("nand2", case, "Y"), supply * expected)
        lines.append(f"sample nand2 {case} Y {expected} {volts}")
    for case, expected in (("capture_1", 1), ("reset_ck_high", 0)):
        for pin, level in (("Q", expected), ("QN", 1 - expected)):
            volts = override.get(("dffr", case, pin), supply * level)
            lines.append(f"sample dffr {case} {pin} {level} {volts}")
    lines.append("Note: ngspice noise that is not a bench line")
    lines.append(f"samples {len(lines) - 2}")
    return "\n".join(lines) + "\n"


def count(text):
    return len(lb.wrong(*lb.parse(text)))


def test_rail_outputs_are_right():
    assert count(synthetic()) == 0


def test_a_one_just_below_ninety_percent_is_wrong():
    assert count(synthetic({("nand2", "a0b1", "Y"): 1.079})) == 1
    assert count(synthetic({("nand2", "a0b1", "Y"): 1.081})) == 0


def test_a_zero_just_above_ten_percent_is_wrong():
    assert count(synthetic({("dffr", "reset_ck_high", "Q"): 0.121})) == 1
    assert count(synthetic({("dffr", "reset_ck_high", "Q"): 0.119})) == 0


def test_the_limits_follow_the_supply():
    # 1.0 V is a good one at 1.1 V and a bad one at 1.2 V
    assert count(synthetic({("nand2", "a0b0", "Y"): 1.0}, supply=1.1)) == 0
    assert count(synthetic({("nand2", "a0b0", "Y"): 1.0}, supply=1.2)) == 1


def test_every_wrong_output_is_listed(capsys, tmp_path):
    log = tmp_path / "run.log"
    log.write_text(synthetic({("nand2", "a1b1", "Y"): 0.6, ("dffr", "capture_1", "QN"): 1.2}))
    assert lb.main([str(log)]) == 0
    out = capsys.readouterr().out
    assert "wrong nand2 a1b1 Y: expected 0" in out
    assert "wrong dffr capture_1 QN: expected 0" in out
    assert "wrong_outputs = 2" in out
    assert "samples = 8" in out


@pytest.mark.parametrize("name", ["garbled_value", "no_count", "short_count", "duplicate", "bad_expected",
                                  "no_supply", "not_finite", "short_line", "empty"])
def test_bad_bench_output_fails(name):
    with pytest.raises(BenchError):
        lb.parse((CASES / f"{name}.txt").read_text())


def test_main_fails_on_a_missing_file_and_a_garbled_one(tmp_path):
    assert lb.main([str(tmp_path / "absent.log")]) == 1
    assert lb.main([str(CASES / "garbled_value.txt")]) == 1


def test_main_reads_the_run_log_in_the_signoff_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lb.main([]) == 0
    assert "wrong_outputs = 0" in capsys.readouterr().out
