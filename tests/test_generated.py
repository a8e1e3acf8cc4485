import shutil
import subprocess
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"
GENERATED = {"gen_mirror.py": ["nanrtd_mirror.sch"]}


@pytest.mark.parametrize("script", sorted(GENERATED))
def test_committed_schematic_is_what_its_script_writes(tmp_path, script):
    if not (XSCHEM / script).exists():
        pytest.fail(f"xschem/{script} is missing")
    shutil.copy(XSCHEM / script, tmp_path / script)
    subprocess.run([sys.executable, str(tmp_path / script), str(tmp_path)], check=True, timeout=60)
    for name in GENERATED[script]:
        assert (tmp_path / name).read_text() == (XSCHEM / name).read_text(), f"{name} differs from what {script} writes"
