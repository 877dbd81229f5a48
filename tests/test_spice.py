from pathlib import Path

import pytest

from lauwin import spice


@pytest.mark.ngspice
def test_run_folder_start_up_file_is_read(tmp_path):
    deck = tmp_path / "digits.sp"
    deck.write_text("Start-up settings\nR1 a 0 1k\n.control\nop\nlet third = 1/3\nprint third\n.endc\n.end\n")
    spice.run(deck, tmp_path / "run")
    assert (tmp_path / "run/.spiceinit").read_text().splitlines() == list(spice.SPICEINIT)
    # numdgt=10 from the run folder's file, where ngspice's default prints 6 digits
    assert "third = 3.3333333333e-01" in Path(tmp_path / "run/digits.log").read_text()


@pytest.mark.ngspice
def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("Broken\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run")
