"""Make targets take floorbias from their own checkout, never from another copy."""

import os
import shutil
import subprocess
import sys
import venv
from pathlib import Path

import pytest

import floorbias

ROOT = Path(__file__).resolve().parents[1]
SKIP = shutil.ignore_patterns("build", "spec", ".git", "__pycache__", "*.egg-info", ".pytest_cache")

# stands for another clone's floorbias, which must never be the one imported
DECOY = 'raise ImportError("floorbias taken from outside the checkout: " + __file__)\n'


def make(checkout, *arguments, env):
    return subprocess.run(["make", "-C", str(checkout), *arguments], env=env,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def checkout(tmp_path_factory):
    copy = tmp_path_factory.mktemp("clone") / "floorbias"
    shutil.copytree(ROOT, copy, ignore=SKIP)
    return copy


@pytest.fixture(scope="module")
def decoy(tmp_path_factory):
    project = tmp_path_factory.mktemp("other_clone")
    (project / "floorbias").mkdir()
    (project / "floorbias" / "__init__.py").write_text(DECOY)
    return project


@pytest.fixture(scope="module")
def installed(tmp_path_factory, decoy):
    # a venv that still sees klayout and pytest, with the decoy installed as the
    # path entry that an editable pip install of another clone leaves behind
    environment = tmp_path_factory.mktemp("venv")
    venv.create(environment, system_site_packages=True)
    python = environment / "bin" / "python"
    purelib = subprocess.run([str(python), "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"],
                             check=True, capture_output=True, text=True).stdout.strip()
    (Path(purelib) / "__editable__.floorbias-0.0.0.pth").write_text(f"{decoy}\n")
    probe = subprocess.run([str(python), "-c", "import floorbias"], cwd=decoy.parent,
                           env=base_env(), capture_output=True, text=True)
    assert "outside the checkout" in probe.stderr, "the decoy install is not importable"
    return python


def base_env(**extra):
    env = {key: value for key, value in os.environ.items() if key not in ("PYTHONPATH", "MAKEFLAGS", "MFLAGS")}
    env.update(extra)
    return env


def test_tests_import_this_checkout():
    assert Path(floorbias.__file__).resolve().parent == ROOT / "floorbias"


def test_layout_ignores_copy_on_pythonpath(checkout, decoy):
    result = make(checkout, "-B", "iref", env=base_env(PYTHONPATH=str(decoy)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert (checkout / "build" / "gds" / "iref.gds").stat().st_size > 0


def test_layout_ignores_installed_copy(checkout, installed):
    result = make(checkout, "-B", "iref", f"PYTHON={installed}", env=base_env())
    assert result.returncode == 0, result.stdout + result.stderr
    assert (checkout / "build" / "gds" / "iref.gds").stat().st_size > 0


def test_pytest_target_ignores_installed_copy(checkout, installed, decoy):
    # a Makefile that dropped PYTEST_FLAGS would run this test again inside itself
    assert "FLOORBIAS_NESTED" not in os.environ, "make pytest ran the whole suite, not PYTEST_FLAGS"
    test = "tests/test_checkout.py::test_tests_import_this_checkout"
    result = make(checkout, "pytest", f"PYTHON={installed}", f"PYTEST_FLAGS={test}",
                  env=base_env(PYTHONPATH=str(decoy), FLOORBIAS_NESTED="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "1 passed" in result.stdout


def test_decoy_is_caught_where_nothing_guards(decoy):
    # the same script run bare, with the decoy first on the path, must fail
    result = subprocess.run([sys.executable, str(ROOT / "designs" / "iref" / "layout.py"), os.devnull],
                            env=base_env(PYTHONPATH=str(decoy)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "outside the checkout" in result.stderr
