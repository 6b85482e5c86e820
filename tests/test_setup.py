"""The main job's entry on a machine that lacks a Python package or a tool: one line naming it and a
non-zero exit, never a traceback."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the package's import made to fail as a missing package fails
BLOCKED = ("import runpy, sys; blocked = sys.argv.pop(1); sys.modules.update({blocked: None} if blocked else {}); "
           "sys.argv[0] = 'udtwin'; runpy.run_module('udtwin', run_name='__main__')")


def main_job(tmp_path, blocked="", env=None):
    return subprocess.run([sys.executable, "-c", BLOCKED, blocked, "run", "--kits", "hd", "--cells", "inv_8",
                           "--build", str(tmp_path / "build")], cwd=ROOT, capture_output=True, text=True, env=env)


@pytest.mark.parametrize("module, package", [("numpy", "numpy"), ("jinja2", "jinja2"), ("liberty", "liberty-parser")])
def test_a_package_that_cannot_be_imported_is_named_in_one_line(tmp_path, module, package):
    r = main_job(tmp_path, module)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "Traceback" not in r.stderr
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1, r.stderr
    assert f"the Python package {package} cannot be imported" in lines[0] and "make install" in lines[0]
    assert not (tmp_path / "build" / "lib").exists()


def test_a_missing_ngspice_is_named_in_one_line(tmp_path):
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / "stdbuf").symlink_to(shutil.which("stdbuf"))
    r = main_job(tmp_path, env={"PATH": str(bin_), "HOME": str(tmp_path)})
    assert r.returncode == 2, r.stdout + r.stderr
    assert r.stderr.strip().splitlines() == ["udtwin: not on PATH: ngspice; `make install` names the tools the "
                                             "project needs"]
    assert not (tmp_path / "build").exists()


def test_help_of_the_command_and_of_every_subcommand():
    r = subprocess.run([sys.executable, "-m", "udtwin", "--help"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and "Traceback" not in r.stderr, r.stderr
    names = [line.split()[0] for line in r.stdout.split("{", 1)[1].split("}", 1)[0].split(",")]
    assert {"run", "replay", "path", "sdf", "datasheet"} <= set(names), names
    for name in names:
        sub = subprocess.run([sys.executable, "-m", "udtwin", name, "--help"], cwd=ROOT, capture_output=True, text=True)
        assert sub.returncode == 0 and "Traceback" not in sub.stderr, (name, sub.stderr[-400:])
