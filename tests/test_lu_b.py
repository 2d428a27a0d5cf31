import pathlib
import re
import subprocess
import sys

import gdstk
import pytest

from cases import lu_b_shapes

SCRIPT = pathlib.Path(__file__).parent.parent / "layout" / "lu_b.py"


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    found = [line for line in result.stdout.splitlines() if line.startswith("LU.b violation")]
    return result.returncode, found


def test_strip_tied_only_at_its_ends_fails_in_the_middle(tmp_path):
    code, found = run(lu_b_shapes.write("strip_tied_at_ends", tmp_path))
    assert code == 1
    assert len(found) == 1
    corners = re.findall(r"\(([-\d.]+), ([-\d.]+)\)", found[0])
    (x0, y0), (x1, y1) = [(float(x), float(y)) for x, y in corners[:2]]
    assert (x0, x1) == (pytest.approx(19.0, abs=0.05), pytest.approx(49.0, abs=0.05))
    assert (y0, y1) == (pytest.approx(0.0), pytest.approx(4.0))


def test_area_22_um_from_any_tie_fails(tmp_path):
    code, found = run(lu_b_shapes.write("area_far_from_ties", tmp_path))
    assert code == 1
    assert len(found) == 1


@pytest.mark.parametrize("name", ["strip_tied_along", "area_within_reach", "pmos_in_a_well"])
def test_compliant_shapes_pass(tmp_path, name):
    code, found = run(lu_b_shapes.write(name, tmp_path))
    assert code == 0
    assert found == []


def test_missing_gds_fails(tmp_path):
    code, _ = run(tmp_path / "absent.gds")
    assert code != 0


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    code, _ = run(path)
    assert code != 0


def test_gds_without_activ_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("blank")
    path = tmp_path / "blank.gds"
    library.write_gds(path)
    code, _ = run(path)
    assert code != 0
