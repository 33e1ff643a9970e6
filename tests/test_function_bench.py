# ==================================================================================================
#  test_function_bench.py
#  Tests of the function bench and its glitch count
# ==================================================================================================
import os
import shutil
import subprocess

import pytest

from benches import function

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD  = 1.08


# --------------------------------------------------------------------------------------------------
#  Judge and drawn cells
# --------------------------------------------------------------------------------------------------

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


def test_the_drawn_cells_pass(tmp_path):
    assert function.main(["--out", str(tmp_path)]) == 0


def copy_cells(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(os.path.join(ROOT, "cells"), root / "cells")
    return root


# planted A/B swap fault on a copy of the cells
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


# --------------------------------------------------------------------------------------------------
#  Walk through every transition
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("n", [1, 2, 3])
def test_all_transitions_takes_every_ordered_pair_once(n):
    vs = [format(k, f"0{n}b") for k in range(2 ** n)]
    walk = function.all_transitions(vs)
    pairs = list(zip(walk, walk[1:]))
    assert walk[0] == vs[0] and len(walk) == len(vs) ** 2 - len(vs) + 1
    assert sorted(pairs) == sorted((a, b) for a in vs for b in vs if a != b)


# --------------------------------------------------------------------------------------------------
#  Glitch count
# --------------------------------------------------------------------------------------------------

def wave(points):
    """(times, volts) from (time in steps, volts) pairs."""
    return [t * function.STEP for t, _ in points], [v for _, v in points]


def test_a_clean_change_and_a_clean_hold_have_no_glitch():
    e = 1e-6
    # step 1 changes 0 -> 1 (one crossing), step 2 holds 1 and dips to just above half the supply
    t, v = wave([(0, 0.0), (1.1, 0.0), (1.2, VDD), (2.3, VDD), (2.4, VDD / 2 + e), (2.5, VDD), (3, VDD)])
    assert function.glitches(t, v, ["0", "1", "1"], VDD) == []


def test_a_dip_just_past_half_the_supply_is_a_glitch():
    e = 1e-6
    t, v = wave([(0, 0.0), (1.1, 0.0), (1.2, VDD), (2.3, VDD), (2.4, VDD / 2 - e), (2.5, VDD), (3, VDD)])
    assert function.glitches(t, v, ["0", "1", "1"], VDD) == [(2, 2)]


def test_a_change_that_bounces_counts_its_extra_crossings():
    t, v = wave([(0, 0.0), (1.1, 0.0), (1.2, VDD), (1.3, 0.0), (1.4, VDD), (2, VDD)])
    assert function.glitches(t, v, ["0", "1"], VDD) == [(1, 2)]


def test_glitches_in_two_steps_are_each_counted_in_either_order():
    one = [(0, 0.0), (1.1, 0.0), (1.2, VDD), (1.3, 0.0), (2.1, 0.0), (2.2, VDD), (2.3, 0.0), (2.4, VDD), (2.5, 0.0),
           (3, 0.0)]
    assert function.glitches(*wave(one), ["0", "0", "0"], VDD) == [(1, 2), (2, 4)]
    two = [(0, 0.0), (1.1, 0.0), (1.2, VDD), (1.3, 0.0), (1.4, VDD), (1.5, 0.0), (2.1, 0.0), (2.2, VDD), (2.3, 0.0),
           (3, 0.0)]
    assert function.glitches(*wave(two), ["0", "0", "0"], VDD) == [(1, 4), (2, 2)]


def test_a_change_that_never_crosses_fails():
    t, v = wave([(0, 0.0), (1.1, 0.0), (1.2, VDD / 2 - 0.01), (2, VDD / 2 - 0.01)])
    with pytest.raises(ValueError):
        function.glitches(t, v, ["0", "1"], VDD)


def test_a_waveform_that_ends_before_the_walk_fails():
    t, v = wave([(0, 0.0), (1.2, 0.0)])
    with pytest.raises(ValueError):
        function.glitches(t, v, ["0", "0", "0"], VDD)


@pytest.mark.parametrize("text", ["", "0 0.0\n", "0 0.0\n1e-9 oops\n", "0 0.0\n1e-9 0.1 0.2\n", "1e-9 0.0\n0 0.1\n"])
def test_a_garbled_or_empty_waveform_file_fails(tmp_path, text):
    f = tmp_path / "out.txt"
    f.write_text(text)
    with pytest.raises(ValueError):
        function.read_wave(str(f))


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ValueError):
        function.read_wave(str(tmp_path / "none.txt"))


# --------------------------------------------------------------------------------------------------
#  Planted glitch cells
# --------------------------------------------------------------------------------------------------

def planted_root(tmp_path):
    root = tmp_path / "planted"
    shutil.copytree(os.path.join(ROOT, "tests", "cases", "function"), root)
    shutil.copy(os.path.join(ROOT, "cells", "ichor7t_udp.v"), root / "cells")
    return root


# The four input vectors give 12 ordered steps, 4 of them changing both inputs. glitch2's Y follows A at once and
# falls only when its slow copy of NOT B does, so exactly one glitch is expected, in step AB 00 -> 11.
def test_the_planted_glitch_is_counted_once_in_its_step(tmp_path, capsys):
    root = planted_root(tmp_path)
    assert function.main(["glitch2", "--root", str(root), "--out", str(tmp_path / "out")]) == 0
    out = capsys.readouterr().out
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        line = [l for l in out.splitlines() if l.startswith(f"function bench: glitches glitch2 {corner}:")]
        assert len(line) == 1
        assert line[0].startswith(f"function bench: glitches glitch2 {corner}: 1 on Y in 12 steps (4 with several "
                                  f"inputs changing at once); AB 00 -> 11: 1; held output strays at most ")
        # the glitch is Y = A for the chain's delay, a pulse from rail to rail in the same step
        assert line[0].endswith("% of the supply, at AB 00 -> 11")
        share = int(line[0].split("strays at most ")[1].split("%")[0])
        assert 90 <= share <= 110          # over 100 when the pulse overshoots the rail


def test_a_glitch_on_a_single_input_change_fails(tmp_path, capsys):
    root = planted_root(tmp_path)
    assert function.main(["pulse1", "--root", str(root), "--out", str(tmp_path / "out")]) == 1
    out = capsys.readouterr().out
    assert "function bench: FAIL pulse1 typ_1p20V_25C step 1: A 0 -> 1, one input changed" in out
    assert "function bench: FAIL pulse1 slow_1p08V_125C step 1: A 0 -> 1, one input changed" in out


# --------------------------------------------------------------------------------------------------
#  Held output excursion
# --------------------------------------------------------------------------------------------------

def test_a_held_outputs_excursion_is_its_distance_from_the_rail():
    # held steps 1 and 3 stray to 0.7 VDD and 0.2 VDD, and step 2 is a change, which is not judged
    t, v = wave([(0, VDD), (1.2, VDD), (1.3, 0.7 * VDD), (1.4, VDD), (2.1, VDD), (2.2, 0.0), (3.2, 0.0),
                 (3.3, 0.2 * VDD), (3.4, 0.0), (4, 0.0)])
    held = function.excursions(t, v, ["1", "1", "0", "0"], VDD)
    assert [k for k, _ in held] == [1, 3]
    assert held[0][1] == pytest.approx(0.3) and held[1][1] == pytest.approx(0.2)


def test_the_farthest_excursion_is_picked_in_either_order():
    assert function.farthest([(1, 0.3), (3, 0.2)]) == (1, 0.3)
    assert function.farthest([(1, 0.2), (3, 0.3)]) == (3, 0.3)
    assert function.farthest([(1, 0.2), (3, 0.2)]) == (1, 0.2)
    assert function.farthest([]) is None
