"""measure.cli: figures as `name = number` lines, one clear line on stderr and a non-zero exit."""
import os
import subprocess
import sys

import numpy as np

from conftest import ROOT


def cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.cli", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_static_prints_figures(wrdata):
    k = np.arange(256)
    iu = 4e-3 / 255
    f = wrdata("static.txt", ["v-sweep", "i(vop)", "i(von)"], [k, k * iu, (255 - k) * iu])
    r = cli("static", f)
    assert r.returncode == 0, r.stderr
    figures = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert set(figures) == {"inl_lsb", "dnl_lsb", "ifs_ma"}
    assert abs(float(figures["ifs_ma"]) - 4.0) < 1e-6


def test_bad_input_is_one_line_and_non_zero(tmp_path, wrdata):
    k = np.arange(256)
    iu = 4e-3 / 255
    swapped = wrdata("swapped.txt", ["v-sweep", "i(vop)", "i(von)"], [k, (255 - k) * iu, k * iu])
    for args in (["static", swapped], ["static", os.path.join(str(tmp_path), "none.txt")],
                 ["sfdr", swapped, "--t0", "0"], ["nokind", swapped]):
        r = cli(*args)
        assert r.returncode != 0
        assert r.stdout == ""
        assert len(r.stderr.strip().splitlines()) == 1, r.stderr
