"""Kit tools for the tests"""

import importlib.util
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = "ihp-sg13g2"


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, KIT)):
        pytest.fail(f"PDK_ROOT is not set to a folder that holds {KIT}")
    return os.path.join(root, KIT)


def klayout(folder, script, **variables):
    """Run a script in KLayout with the kit's PCells; a missing tool fails."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the PCell checks cannot run")
    environment = dict(os.environ, KLAYOUT_PATH=os.path.join(kit_folder(), "libs.tech", "klayout"))
    command = ["klayout", "-zz", "-r", os.path.join(ROOT, script)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    print(result.stdout, end="")
    return result


def ngspice_models(folder):
    """The kit's ngspice folder, with its .spiceinit copied into folder; a missing tool fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    ngspice = os.path.join(kit_folder(), "libs.tech", "ngspice")
    shutil.copy(os.path.join(ngspice, ".spiceinit"), folder)
    return ngspice


def load_script(path, name):
    """A script of the project, imported as a module from its path under the project's root."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

