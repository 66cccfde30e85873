"""The open-list print of .ci/run, run on a scratch copy with stand-in tools."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["xschem", "ngspice", "magic", "netgen", "klayout", "signoff"]

HEADER = "# Open items of floorbias.\n# Keys are NAME:CHECK:ITEM.\n\n"


@pytest.fixture
def scratch(tmp_path):
    checkout = tmp_path / "checkout"
    (checkout / ".ci").mkdir(parents=True)
    (checkout / "signoff").mkdir()
    shutil.copy(ROOT / ".ci" / "run", checkout / ".ci" / "run")

    # stand-ins that only record their call, so the run stops after the print
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in TOOLS + ["make"]:
        script = tools / name
        script.write_text(f'#!/bin/sh\necho "{name} $*" >> "{tmp_path}/calls"\n')
        script.chmod(0o755)
    return checkout


def ci_run(checkout):
    home = checkout.parent / "home"
    home.mkdir(exist_ok=True)
    env = {"PATH": f"{checkout.parent / 'bin'}:/usr/bin:/bin", "HOME": str(home)}
    return subprocess.run(["bash", str(checkout / ".ci" / "run")], env=env, capture_output=True, text=True,
                          timeout=60)


def calls(checkout):
    record = checkout.parent / "calls"
    return record.read_text().splitlines() if record.exists() else []


def test_empty_list_goes_on_to_make_test(scratch):
    (scratch / "signoff" / "pending").write_text(HEADER + "# no row left\n\n")

    result = ci_run(scratch)

    assert result.returncode == 0, result.stderr
    assert "(no open item)" in result.stdout
    assert calls(scratch) == ["make test"]


def test_rows_printed_without_comments_or_blank_lines(scratch):
    rows = ["floorbias:area                stretch row area missed",
            "primitives:lvs:point_cli_guardring  tool: no device"]
    (scratch / "signoff" / "pending").write_text(HEADER + rows[0] + "\n\n   \n# between\n" + rows[1] + "\n")

    result = ci_run(scratch)

    assert result.returncode == 0, result.stderr
    printed = result.stdout.split("== open items (signoff/pending)\n", 1)[1].splitlines()
    assert printed == rows
    assert calls(scratch) == ["make test"]


def test_missing_list_stops_before_make(scratch):
    result = ci_run(scratch)

    assert result.returncode != 0
    assert "pending" in result.stderr
    assert calls(scratch) == []


def test_missing_tool_stops_before_make(scratch):
    os.remove(scratch.parent / "bin" / "netgen")
    (scratch / "signoff" / "pending").write_text(HEADER)

    result = ci_run(scratch)

    assert result.returncode != 0
    assert "missing tool: netgen" in result.stderr
    assert calls(scratch) == []


def test_make_failure_fails_the_run(scratch):
    (scratch / "signoff" / "pending").write_text(HEADER)
    (scratch.parent / "bin" / "make").write_text("#!/bin/sh\nexit 2\n")

    assert ci_run(scratch).returncode == 2
