import threading
import time
from types import SimpleNamespace

import pytest

from qlk import common, noise


@pytest.fixture
def counted(monkeypatch):
    monkeypatch.setattr(noise, "_ring_noise", {})
    calls, gate = [], threading.Event()

    def runs(env, coarse, fine, vbn, f_ring, parallel=2):
        calls.append((coarse, fine))
        gate.wait(2)
        if fine == 13:
            raise common.SimError("ring sensitivity run stopped")
        return {"white": coarse * 1e3 + fine}

    monkeypatch.setattr(noise, "_ring_noise_runs", runs)
    return calls, gate


def env(tmp_path):
    return SimpleNamespace(header=tmp_path / "h", netlist=tmp_path / "c", dir=tmp_path)


def test_a_started_run_is_taken_over_not_repeated(tmp_path, counted):
    calls, gate = counted
    e = env(tmp_path)
    noise.start_ring_noise(e, 5, 156, 0.339, 8.0e9)
    time.sleep(0.05)
    gate.set()
    assert noise.ring_noise(e, 5, 156, 0.339, 8.0e9)["white"] == 5156
    assert noise.ring_noise(e, 5, 156, 0.339, 8.0e9)["white"] == 5156
    assert calls == [(5, 156)]


def test_other_codes_run_again(tmp_path, counted):
    calls, gate = counted
    gate.set()
    e = env(tmp_path)
    assert noise.ring_noise(e, 5, 156, 0.339, 8.0e9)["white"] == 5156
    assert noise.ring_noise(e, 7, 157, 0.339, 7.0e9)["white"] == 7157
    assert calls == [(5, 156), (7, 157)]


def test_a_failed_started_run_fails_its_taker(tmp_path, counted):
    calls, gate = counted
    e = env(tmp_path)
    noise.start_ring_noise(e, 5, 13, 0.339, 8.0e9)
    gate.set()
    with pytest.raises(common.SimError, match="stopped"):
        noise.ring_noise(e, 5, 13, 0.339, 8.0e9)
