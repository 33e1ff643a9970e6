"""benches/function.py: the judge at its limits, the bench on the drawn cells' CDLs at both corners, and the
planted fault tests/cases/faults/c2a_ab_swap.patch applied to a copy of the cells, which it must fail."""
import os
import shutil
import subprocess

import pytest

from benches import function

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.08


def test_just_inside_and_just_past_the_share_of_the_rail():
    e = 1e-6
    lo, hi = function.SHARE * VDD, (1 - function.SHARE) * VDD
    assert function.judge(["0", "1"], [lo - e, hi + e], VDD) == []
    assert function.judge(["0", "1"], [lo + e, hi - e], VDD) == [(0, "0", lo + e), (1, "1", hi - e)]
    # a wrong rail in both orders
    assert [m[0] for m in function.judge(["1", "0"], [0.0, VDD], VDD)] == [0, 1]
    assert [m[0] for m in function.judge(["0", "1"], [VDD, 0.0], VDD)] == [0, 1]


@pytest.mark.parametrize("expected, measured", [(["x"], [0.0]), (["0", "1"], [0.0]), (["z"], [1.0])])
def test_a_model_value_that_is_no_rail_or_a_missing_step_fails(expected, measured):
    with pytest.raises(ValueError):
        function.judge(expected, measured, VDD)


def test_the_drawn_c_elements_pass(tmp_path):
    assert function.main(["--out", str(tmp_path)]) == 0


def copy_cells(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(os.path.join(ROOT, "cells"), root / "cells")
    return root


def test_the_a_b_swap_fails(tmp_path, capsys):
    root = copy_cells(tmp_path)
    patch = os.path.join(ROOT, "tests", "cases", "faults", "c2a_ab_swap.patch")
    subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=root, check=True)
    assert function.main(["c2a_x1", "--root", str(root), "--out", str(tmp_path / "out")]) == 1
    out = capsys.readouterr().out
    assert "function bench: FAIL c2a_x1 typ_1p20V_25C" in out and "function bench: FAIL c2a_x1 slow_1p08V_125C" in out


def test_a_missing_cdl_or_model_fails(tmp_path, capsys):
    root = copy_cells(tmp_path)
    os.remove(root / "cells" / "c2a_x1" / "c2a_x1.cdl")
    assert function.main(["c2a_x1", "--root", str(root), "--out", str(tmp_path / "o1")]) == 1
    root2 = copy_cells(tmp_path / "b")
    os.remove(root2 / "cells" / "c2a_x1" / "c2a_x1.v")
    assert function.main(["c2a_x1", "--root", str(root2), "--out", str(tmp_path / "o2")]) == 1
    assert capsys.readouterr().out.count("function bench: FAIL") == 2


def test_a_cdl_without_the_models_port_fails(tmp_path, capsys):
    root = copy_cells(tmp_path)
    p = root / "cells" / "c2a_x1" / "c2a_x1.cdl"
    p.write_text(p.read_text().replace(".SUBCKT c2a_x1 A B Q VDD VSS", ".SUBCKT c2a_x1 A BB Q VDD VSS"))
    assert function.main(["c2a_x1", "--root", str(root), "--out", str(tmp_path / "o")]) == 1
    assert "not on the CDL's .SUBCKT line" in capsys.readouterr().out
