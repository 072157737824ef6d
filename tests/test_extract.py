import subprocess
from pathlib import Path

import pytest

from laddroopsizer import magic

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def netlists():
    """Our Magic extraction of the top cell and signoff's, both from the built GDS."""
    for command in (["make", "extract"], ["signoff", "extract", "signoff/ldo18.toml", "ldo18"]):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build/extract/ldo18.spice", ROOT / "build/extracted/ldo18.spice"


@pytest.mark.parametrize("net", ["VOUT", "GATE"])
def test_extraction_agrees_with_signoff_extract(netlists, net):
    ours, theirs = (magic.net_capacitance(path, net) for path in netlists)
    print(f"{net}: {ours * 1e15:.1f} fF from views/ldo18_extract.tcl, {theirs * 1e15:.1f} fF from signoff extract")
    assert ours == pytest.approx(theirs, rel=0.10)
