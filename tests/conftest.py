import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))


def trapezoid(t, f, duty, rise, fall, t0=0.0, high=1.0):
    """Clock whose rising mid-level crossings fall at t0 + k/f; 0-100 % edges of rise and fall."""
    period = 1.0 / f
    p = np.mod(np.asarray(t) - t0 + rise / 2, period) - rise / 2
    up = np.clip((p + rise / 2) / rise, 0.0, 1.0)
    down = np.clip((duty * period + fall / 2 - p) / fall, 0.0, 1.0)
    return high * up * down


@pytest.fixture
def clock():
    return trapezoid


@pytest.fixture(autouse=True)
def own_cores(tmp_path, monkeypatch):
    """Each test takes simulator cores from a folder of its own, never the machine's shared one."""
    from qlk import common
    monkeypatch.setattr(common, "CORES", common.Cores(n=64, folder=tmp_path / "cores"))
