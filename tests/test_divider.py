import re
import subprocess
import sys
from pathlib import Path

import pytest

from model.divider import CODES, TOP_TAP, UNITS, ratio

ROOT = Path(__file__).resolve().parent.parent


def test_committed_netlist_is_the_generated_one(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "cells/gen_divider.py"), str(tmp_path / "out.spice")], check=True)
    assert (tmp_path / "out.spice").read_text() == (ROOT / "cells/birail_divider.spice").read_text()


def test_string_has_identical_units():
    text = (ROOT / "cells/birail_divider.spice").read_text()
    units = re.findall(r"(?m)^xr\d+ \S+ \S+ VSS rhigh (.*)$", text)
    assert len(units) == UNITS
    assert len(set(units)) == 1


def test_ratio_table_spans_the_trip_range():
    # with the threshold near 0.3905 V, codes 0 and 15 trip near 0.468 and 0.528 V
    assert ratio(0) == TOP_TAP / UNITS
    assert 0.3905 / ratio(0) == pytest.approx(0.4698, abs=1e-3)
    assert 0.3905 / ratio(CODES - 1) == pytest.approx(0.5295, abs=1e-3)
    assert all(ratio(code) > ratio(code + 1) for code in range(CODES - 1))
