import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from qlk import common  # noqa: E402

OLD = "set num_threads=1\n"


def test_spiceinit_is_replaced_whole_under_parallel_runs(tmp_path):
    seen, errors = [], []
    stop = threading.Event()

    def reader():
        while not stop.is_set():
            try:
                seen.append((tmp_path / ".spiceinit").read_text())
            except Exception as e:        # a missing file is a failure too
                errors.append(e)

    def writer():
        try:
            for _ in range(300):
                common.write_spiceinit(tmp_path)
        except Exception as e:
            errors.append(e)

    (tmp_path / ".spiceinit").write_text(OLD)
    r = threading.Thread(target=reader)
    r.start()
    ws = [threading.Thread(target=writer) for _ in range(3)]
    for w in ws:
        w.start()
    for w in ws:
        w.join()
    stop.set()
    r.join()
    new = (tmp_path / ".spiceinit").read_text()
    assert not errors
    assert "osdi " in new and "num_threads=1" in new
    assert seen and all(s in (OLD, new) for s in seen)
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]


def test_spiceinit_left_alone_when_equal(tmp_path):
    common.write_spiceinit(tmp_path)
    before = (tmp_path / ".spiceinit").stat().st_mtime_ns
    common.write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").stat().st_mtime_ns == before
