import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "model_ith_order.patch"


def figures(text):
    found = dict(re.findall(r"^(failures|unknowns) = (\d+)$", text, re.MULTILINE))
    return {name: int(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The clean bench and the bench on a patched copy, run side by side."""
    copy = tmp_path_factory.mktemp("fault")
    shutil.copytree(ROOT / "model", copy / "model")
    patched = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)

    clean = subprocess.Popen(["make", "-s", "model-tb"], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             text=True)
    faulty = None
    if patched.returncode == 0:
        faulty = subprocess.Popen(["make", "-s", "-f", "model/model.mk", "model-tb"], cwd=copy,
                                  stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    results = {"patch": patched, "clean": (clean, *clean.communicate(timeout=300))}
    results["fault"] = (faulty, *faulty.communicate(timeout=300)) if faulty else None
    return results


def test_model_bench_passes(runs):
    process, out, err = runs["clean"]
    assert process.returncode == 0, err
    assert out.split("\n")[:2] == ["failures = 0", "unknowns = 0"], out


def test_fault_patch_applies_exactly(runs):
    assert FAULT.read_text().startswith("Deliberate test bug")
    patched = runs["patch"]
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert "fuzz" not in patched.stdout and "offset" not in patched.stdout, patched.stdout


def test_ith_order_fault_is_caught(runs):
    assert runs["fault"] is not None, "the patch did not apply"
    process, out, err = runs["fault"]
    assert process.returncode == 0, err
    found = figures(out)
    assert set(found) == {"failures", "unknowns"}, out
    assert found["failures"] > 0
