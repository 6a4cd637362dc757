"""Loading the kit's PCell library"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from sanlyx import kit


def test_wrong_kit_refused():
    with pytest.raises(ValueError, match="nokit"):
        kit.load("nokit")


def test_load_keeps_out_of_the_shared_temporary_folder(tmp_path: Path):
    # A directory where the kit would write its preprocessed module: a load that used the shared folder fails on it
    (tmp_path / "via_stack_code_pre.py").mkdir()
    environment = {**os.environ, "TMPDIR": str(tmp_path)}
    run = subprocess.run([sys.executable, "-c", "from sanlyx import kit; kit.load(); print('loaded')"],
                         env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "loaded" in run.stdout
    assert sorted(path.name for path in tmp_path.iterdir()) == ["via_stack_code_pre.py"]


def test_parallel_loads():
    # Four processes load the library at once, as signoff's fault builds do
    script = "from sanlyx import kit; kit.load(); print('loaded')"
    runs = [subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for _ in range(4)]
    for run in runs:
        out, err = run.communicate(timeout=120)
        assert run.returncode == 0, err
        assert "loaded" in out
