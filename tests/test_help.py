import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def commands() -> list[str]:
    """Every module of the package that runs as python -m."""
    found = []
    for path in sorted((ROOT / "lauwin").rglob("*.py")):
        parts = path.relative_to(ROOT).with_suffix("").parts
        if path.name == "__main__.py":
            found.append(".".join(parts[:-1]))
        elif re.search(r'^if __name__ == "__main__":', path.read_text(), re.M):
            found.append(".".join(parts))
    return found


def test_the_commands_are_found():
    assert {"lauwin.cli", "lauwin.measure", "lauwin.layout.heads", "lauwin.layout.penalty"} <= set(commands())


@pytest.mark.parametrize("module", commands())
@pytest.mark.parametrize("option", ["--help", "-h"])
def test_every_command_answers_help(module, option, tmp_path):
    done = subprocess.run([sys.executable, "-m", module, option], capture_output=True, text=True, cwd=tmp_path,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("usage: "), done.stdout
    assert not list(tmp_path.iterdir()), "--help wrote files"
