import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUGS = sorted((ROOT / "tests" / "cases" / "model_bugs").glob("*.patch"))

# Planted bugs that the bench passes, each with its reason; none at present.
MISSED = {}


class Missed(Exception):
    """A planted bug that the bench passed; a patch that does not apply fails otherwise."""


def bench(tree, bug=None):
    """(return code, output) of the self-checking bench over a copy of model/ with the bug applied:
    the tt parameters, every block and nanrtd_tb.sv."""
    model = tree / "model"
    shutil.copytree(ROOT / "model", model)
    if bug:
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(bug)],
                                 cwd=tree, capture_output=True, text=True, timeout=60)
        assert applied.returncode == 0, f"{bug.name} does not apply: {applied.stdout}{applied.stderr}"
    blocks = sorted(str(path) for path in model.glob("*.sv") if not path.name.endswith("_tb.sv"))
    sources = [str(model / "params" / "nanrtd_params_tt.sv"), *blocks, str(model / "nanrtd_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", "nanrtd_tb.vvp", *sources],
                           cwd=model, capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run(["vvp", "-n", "nanrtd_tb.vvp"], cwd=model, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every bench run at once, each a future: the bench takes seconds."""
    assert shutil.which("iverilog") and shutil.which("vvp") and shutil.which("patch"), "iverilog, vvp and patch are needed"
    with ThreadPoolExecutor(max_workers=len(BUGS) + 1) as pool:
        futures = {None: pool.submit(bench, tmp_path_factory.mktemp("model"))}
        futures.update({bug: pool.submit(bench, tmp_path_factory.mktemp(bug.stem), bug) for bug in BUGS})
        yield futures


def test_model_passes(runs):
    code, log = runs[None].result()
    assert code == 0, log
    assert "PASS" in log.split("\n"), log


def test_planted_bugs_present():
    assert len(BUGS) >= 4, f"planted bugs: {[bug.name for bug in BUGS]}"
    for bug in BUGS:
        assert bug.read_text().startswith("Deliberate test bug:"), bug.name


@pytest.mark.parametrize("bug", [
    pytest.param(bug, id=bug.stem,
                 marks=[pytest.mark.xfail(strict=True, raises=Missed, reason=MISSED[bug.stem])] if bug.stem in MISSED else [])
    for bug in BUGS])
def test_planted_bug_fails(runs, bug):
    code, log = runs[bug].result()
    if code == 0 or "PASS" in log.split("\n"):
        raise Missed(f"{bug.name} passed the bench:\n{log}")
