import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


def write_wrdata(path, names, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    data = np.column_stack(columns)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in data:
            f.write(" ".join(f"{v:.17e}" for v in row) + "\n")
    return str(path)


@pytest.fixture
def wrdata(tmp_path):
    def make(name, names, columns):
        return write_wrdata(tmp_path / name, names, columns)
    return make
