# --------------------------------------------------------------------------
# conftest.py    Fixtures shared by the tests
# --------------------------------------------------------------------------

import pytest


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    """Header and cell netlist files as a signoff command bench gets them."""
    header = tmp_path / "Header.spice"
    netlist = tmp_path / "Cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist
