# ==================================================================================================
#  conftest.py
#  Package path and built cells for the tests
# ==================================================================================================
import json
import os
import sys

import pytest

# The repository root goes on sys.path so that a bare pytest also imports ichor.
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """(folder, {cell: JSON}) of every cell of cells/, built once."""
    from ichor import build
    out = str(tmp_path_factory.mktemp("gds"))
    info = {}
    for name in build.all_cells():
        build.build_one(name, out_dir=out)
        with open(os.path.join(out, name + ".json")) as f:
            info[name] = json.load(f)
    return out, info
