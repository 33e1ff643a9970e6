# ==================================================================================================
#  test_access_tracks.py
#  A Metal2 track of its own for every pin
# ==================================================================================================
import types

import pytest

from ichor.build import Built
from ichor.pcells.common import RuleError


def check(access):
    b = types.SimpleNamespace(access=access, src=types.SimpleNamespace(name="t"))
    Built._distinct_tracks(b)


def pts(*xs, y=1.26):
    return [(x, y) for x in xs]


# Two Via1 on one Metal2 track, 0.42 um apart, leave their 0.29 um tall Metal2 pads 0.13 um apart, under
# Mn.b (0.21 um). Two pins that share their only track must therefore be refused as Mn.b.
def test_two_pins_on_one_track_fail():
    with pytest.raises(RuleError, match="^Mn.b"):
        check({"A": pts(1.2), "B": pts(1.2, y=1.68)})


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_a_pin_with_a_second_track_gives_way_in_either_order(order):
    access = {"A": pts(1.2, 1.68), "B": pts(1.2)}
    check({k: access[k] for k in order})


def test_three_pins_on_two_tracks_fail():
    with pytest.raises(RuleError, match="pin"):
        check({"A": pts(1.2, 1.68), "B": pts(1.2, 1.68), "C": pts(1.68, 1.2)})


def test_a_chain_of_swaps_is_found():
    # C gets 1.2 only after A moves from 1.2 to 1.68 and B from 1.68 to 2.16
    check({"A": pts(1.2, 1.68), "B": pts(1.68, 2.16), "C": pts(1.2)})


def test_a_pin_with_no_access_point_fails():
    with pytest.raises(RuleError):
        check({"A": [], "B": pts(1.2)})
