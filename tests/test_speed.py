"""Drawing-time bench (floorbias/speed.py): its report adds up, and bad input fails."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from floorbias import pcells, speed

ROOT = Path(__file__).resolve().parents[1]
DEVICES = list(pcells.PCELLS)

# each case is one klayout process, started together to keep the test short
RUNS = {
    "both": ["-rd", "count=5"],
    "kit only": ["-rd", "count=2", "-rd", "side=kit"],
    "garbled count": ["-rd", "count=5x"],
    "no kit": ["-rd", "count=2"],
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    program = shutil.which("klayout")
    assert program, "the klayout application is not on PATH"
    started = {}
    for name, options in RUNS.items():
        scratch = tmp_path_factory.mktemp("speed")
        kit = scratch / "nokit" if name == "no kit" else pcells.kit_folder()
        env = {**os.environ, "KLAYOUT_PATH": str(kit), "KLAYOUT_PYTHONPATH": str(ROOT), "TMPDIR": str(scratch)}
        command = [program, "-zz", "-r", str(ROOT / "floorbias" / "speed.py"), *options]
        started[name] = subprocess.Popen(command, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    done = {}
    for name, process in started.items():
        out, err = process.communicate(timeout=120)
        done[name] = (process.returncode, out, err)
    return done


def table(out):
    """{device: (count, ours ms, kit ms, ratio)} with None for a '-'."""
    lines = [line.split() for line in out.splitlines() if line.strip()]
    assert lines[0] == ["device", "count", "ours", "ms", "kit", "ms", "kit/ours"]
    rows = {}
    for fields in lines[1:]:
        assert len(fields) == 5, f"unparsed line {fields}"
        device, count, *values = fields
        rows[device] = (int(count), *(None if value == "-" else float(value) for value in values))
    assert list(rows) == DEVICES + ["all"]
    return rows


def test_report_adds_up(runs):
    code, out, err = runs["both"]
    assert code == 0, err
    rows = table(out)
    for device in DEVICES:
        count, ours, kit, ratio = rows[device]
        assert count == 5 and ours > 0 and kit > 0
        assert ratio == pytest.approx(kit / ours, abs=0.002 + ratio * 0.001 / ours)

    # the overall ratio by hand, from the printed per-device times
    ours = sum(rows[device][1] for device in DEVICES)
    kit = sum(rows[device][2] for device in DEVICES)
    count, all_ours, all_kit, all_ratio = rows["all"]
    assert count == 5 * len(DEVICES)
    assert all_ours == pytest.approx(ours, abs=0.002)
    assert all_kit == pytest.approx(kit, abs=0.002)
    assert all_ratio == pytest.approx(kit / ours, abs=0.002 + all_ratio * 0.004 / ours)


def test_one_side_leaves_the_other_out(runs):
    code, out, err = runs["kit only"]
    assert code == 0, err
    rows = table(out)
    assert all(rows[device][1] is None and rows[device][3] is None and rows[device][2] > 0 for device in rows)
    assert rows["all"][0] == 2 * len(DEVICES)


def test_garbled_count_fails(runs):
    code, out, err = runs["garbled count"]
    assert code == 2
    assert "speed: count: must be a whole number of sizes, got '5x'" in err
    assert "kit/ours" not in out


def test_missing_kit_fails(runs):
    code, out, err = runs["no kit"]
    assert code == 2
    assert "SG13_dev: the kit's PCell library is not loaded" in err
    assert out == ""


@pytest.mark.parametrize("text, count", [("1", 1), ("200", 200), (" 7 ", 7)])
def test_whole_count(text, count):
    assert speed.whole_count(text) == count


@pytest.mark.parametrize("text, message", [
    ("0", "at least 1, got 0"),
    ("-1", "whole number"),
    ("2.5", "whole number"),
    ("1e3", "whole number"),
    ("", "whole number"),
])
def test_bad_count_fails(text, message):
    with pytest.raises(ValueError, match=message):
        speed.whole_count(text)


def test_bad_side_fails():
    with pytest.raises(ValueError, match="side: must be one of both, ours, kit, got 'nokit'"):
        speed.bench(1, "nokit")


def test_library_missing_in_plain_python_fails():
    # outside klayout the kit's autorun macro never ran, so SG13_dev is not there
    with pytest.raises(pcells.ComparisonError, match="SG13_dev: the kit's PCell library is not loaded"):
        speed.bench(1)
