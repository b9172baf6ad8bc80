import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "setup.sh"
PACKAGES = ["make", "tcl", "tcllib", "python3", "python3-venv"]


def stub(folder, name, text):
    path = folder / name
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(0o755)


def project(tmp_path, requirements="# nothing\n", installed=PACKAGES, user=0, python=None):
    """a copy of the set-up in a project of its own, with dpkg-query, id, sudo and apt-get stubbed"""
    root = tmp_path / "project"
    (root / "scripts").mkdir(parents=True)
    shutil.copy(SCRIPT, root / "scripts" / "setup.sh")
    (root / "requirements.txt").write_text(requirements)
    stubs = tmp_path / "stubs"
    stubs.mkdir()
    log = tmp_path / "calls.log"
    states = " ".join(installed)
    stub(stubs, "dpkg-query", f'for p in {states}; do [ "$p" = "$3" ] && printf "ii " && exit 0; done\n'
                              'printf "un "\n')
    stub(stubs, "id", f"echo {user}\n")
    stub(stubs, "sudo", f'echo "sudo $*" >> {log}\nexit 1\n')
    stub(stubs, "apt-get", f'echo "apt-get $*" >> {log}\n')
    if python is None:
        (stubs / "python3").symlink_to(sys.executable)
    else:
        stub(stubs, "python3", python)
    return root, {**os.environ, "PATH": f"{stubs}:{os.environ['PATH']}"}, log


def setup(root, environment):
    return subprocess.run(["bash", str(root / "scripts" / "setup.sh")], env=environment, capture_output=True, text=True)


def test_too_old_python_stops_plainly(tmp_path):
    root, environment, _ = project(tmp_path, python='printf "3.10.13\\n/opt/old/bin/python3.10\\n"\n')
    done = setup(root, environment)
    assert done.returncode == 1
    assert "Python 3.10.13" in done.stderr and "3.11 or later" in done.stderr
    assert not (root / "build" / "venv").exists()


def test_missing_packages_without_root_or_sudo_are_named(tmp_path):
    root, environment, log = project(tmp_path, installed=["make", "python3", "python3-venv"], user=1000)
    done = setup(root, environment)
    assert done.returncode == 1
    assert "tcl tcllib are missing" in done.stderr
    assert "apt-get" not in log.read_text()
    assert not (root / "build" / "venv").exists()


def test_missing_packages_installed_as_root(tmp_path):
    root, environment, log = project(tmp_path, installed=["make", "python3", "python3-venv"])
    done = setup(root, environment)
    assert done.returncode == 0, done.stderr
    calls = log.read_text().splitlines()
    assert calls[0] == "apt-get update -qq"
    assert calls[1] == "apt-get install -y -qq --no-install-recommends tcl tcllib"


def test_environment_made_once_and_remade_on_changed_requirements(tmp_path):
    root, environment, log = project(tmp_path)
    stamp = root / "build" / "venv" / "setup.stamp"
    first = setup(root, environment)
    assert first.returncode == 0, first.stderr
    assert "making build/venv" in first.stdout
    assert not log.exists()
    made = stamp.stat().st_mtime_ns
    text = stamp.read_text()
    assert text.startswith("setup 1\npython ") and "\nrequirements " in text and "\ninstalled:\n" in text

    again = setup(root, environment)
    assert again.returncode == 0 and again.stdout == "" and again.stderr == ""
    assert stamp.stat().st_mtime_ns == made

    (root / "requirements.txt").write_text("# nothing, said otherwise\n")
    remade = setup(root, environment)
    assert remade.returncode == 0, remade.stderr
    assert "making build/venv" in remade.stdout
    assert stamp.read_text() != text


def test_half_made_environment_is_not_ready(tmp_path):
    root, environment, _ = project(tmp_path, requirements="./absent-package\n")
    for _ in range(2):
        done = setup(root, environment)
        assert done.returncode == 1
        assert "could not install requirements.txt" in done.stderr
        assert (root / "build" / "venv" / "bin").is_dir()
        assert not (root / "build" / "venv" / "setup.stamp").exists()
