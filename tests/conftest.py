"""Puts the repository root on sys.path so that the tests import the package ichor with a bare `pytest` too,
and builds every cell once for the tests that read built cells."""
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell of cells/ built into a temporary folder: (folder, {cell: its JSON})."""
    from ichor import build
    out = str(tmp_path_factory.mktemp("gds"))
    info = {}
    for name in build.all_cells():
        build.build_one(name, out_dir=out)
        with open(os.path.join(out, name + ".json")) as f:
            info[name] = json.load(f)
    return out, info
