"""The committed profile tables are exactly what the design script writes."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# Listed in signoff/pending (profile_design_reproducible): on a machine without AVX-512 the
# script's optimiser ends elsewhere and writes other steps for the flat profile and the bands.
@pytest.mark.xfail(reason="the design script's output depends on the machine's vector unit; see signoff/pending",
                   strict=False)
def test_include_matches_the_design(tmp_path):
    written = tmp_path / "modgen_profiles.svh"
    subprocess.run([sys.executable, str(ROOT / "design" / "profiles.py"), "--out", str(written), "--jobs", "4"],
                   check=True, capture_output=True, text=True)
    committed = (ROOT / "rtl" / "modgen_profiles.svh").read_text()
    assert written.read_text() == committed, "rtl/modgen_profiles.svh differs from design/profiles.py's output"
