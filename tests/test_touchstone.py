import os
import subprocess
import sys
from pathlib import Path

import pytest
import skrf

from beamlay import rf

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "touchstone.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT, timeout=300, env={**os.environ, "PYTHONPATH": str(ROOT)})


def test_each_corner_is_written_with_the_cell_plane_of_the_bench(driver_netlist, tmp_path):
    done = run("--netlist", driver_netlist, "--out", tmp_path / "out")
    assert done.returncode == 0, done.stderr
    for corner in ("typical", "slow_hot", "fast_cold"):
        network = skrf.Network(str(tmp_path / "out" / f"driver_{corner}.s2p"))
        points = sorted(rf.read_sp(tmp_path / "out" / "runs" / corner / "cell_wide_0")
                        + rf.read_sp(tmp_path / "out" / "runs" / corner / "cell_band_0"), key=lambda point: point[0])
        assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(10e9)
        assert min(network.stability) == pytest.approx(rf.k_min(points)[0], rel=1e-6)
        # port 2 is OUT: forward gain at the carrier, reverse isolation
        at = list(network.f).index(rf.CARRIER)
        assert abs(network.s[at, 1, 0]) > 1 > 10 * abs(network.s[at, 0, 1])


def test_a_missing_netlist_fails(tmp_path):
    done = run("--netlist", tmp_path / "absent.spice", "--out", tmp_path / "out")
    assert done.returncode == 1
    assert "no netlist" in done.stderr
    assert not list((tmp_path).glob("out/*.s2p"))
