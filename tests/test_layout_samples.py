import subprocess
import sys

import klayout.db as db
import pytest

SAMPLES = ["mos", "guard_ring", "poly_resistor", "mim_capacitor"]


def sample(module, *arguments, cwd):
    return subprocess.run([sys.executable, "-m", f"lauwin.layout.{module}", *arguments], cwd=cwd,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("module", SAMPLES)
def test_help_prints_usage_and_writes_nothing(module, tmp_path):
    run = sample(module, "--help", cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith(f"usage: python -m lauwin.layout.{module}")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("module", SAMPLES)
def test_sample_is_written(module, tmp_path):
    run = sample(module, "sample.gds", cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "sample.gds"))
    assert len(list(layout.top_cells())) == 1


@pytest.mark.parametrize("module", SAMPLES)
def test_missing_or_extra_argument_fails(module, tmp_path):
    for arguments in ([], ["one.gds", "two.gds"]):
        run = sample(module, *arguments, cwd=tmp_path)
        assert run.returncode == 2
        assert "usage:" in run.stderr
    assert list(tmp_path.iterdir()) == []
