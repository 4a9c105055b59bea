import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import spicerun  # noqa: E402


LOG = """
Measurements for Transient Analysis
period              =  1.356000e-09
fmin_mhz = 431.5
delay = failed
Total analysis time (seconds) = 0.5
"""


def test_values_reads_measures():
    found = spicerun.values(LOG, ["period", "fmin_mhz"])
    assert found["period"] == pytest.approx(1.356e-9)
    assert found["fmin_mhz"] == pytest.approx(431.5)


def test_failed_measure_is_an_error():
    with pytest.raises(spicerun.SpiceError, match="delay"):
        spicerun.values(LOG, ["delay"])


def test_missing_measure_is_an_error():
    with pytest.raises(spicerun.SpiceError, match="fmax_mhz"):
        spicerun.values(LOG, ["fmax_mhz"])


def test_nan_measure_is_an_error():
    with pytest.raises(spicerun.SpiceError, match="nan"):
        spicerun.values("skew = nan\n", ["skew"])


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 0.1 0 0.2\n 1e-9 0.3 1e-9 0.4\n")
    table = spicerun.read_table(path, ["a", "b"])
    assert table["time"] == [0, 1e-9]
    assert table["a"] == [0.1, 0.3]
    assert table["b"] == [0.2, 0.4]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0 0.1 0 0.2\n 1e-9 x 1e-9 0.4\n", "unreadable"),
    (" 0 0.1 0 0.2\n 1e-9 0.3\n", "ragged"),
    (" 0 0.1\n", "columns"),
])
def test_read_table_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(spicerun.SpiceError, match=message):
        spicerun.read_table(path, ["a", "b"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(spicerun.SpiceError, match="not written"):
        spicerun.read_table(tmp_path / "none.txt", ["a"])


def test_environment_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spicerun.SpiceError, match="signoff sim"):
        spicerun.environment()


def test_run_reports_ngspice_errors(tmp_path):
    if not spicerun.shutil_which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = "bad deck\nR1 a 0 {undefined_thing}\n.op\n.end\n"
    with pytest.raises(spicerun.SpiceError):
        spicerun.run(deck, tmp_path, "bad")


# core tokens

def test_token_range_keeps_a_reserve_for_priority_runs():
    assert list(spicerun.token_range(8, True)) == list(range(8))
    assert list(spicerun.token_range(8, False)) == [3, 4, 5, 6, 7]
    # a small machine still leaves one token to every run
    assert list(spicerun.token_range(2, False)) == [1]
    assert list(spicerun.token_range(1, False)) == [0]
    assert list(spicerun.token_range(1, True)) == [0]
    with pytest.raises(ValueError, match="0 cores"):
        spicerun.token_range(0, False)


def test_core_token_holds_runs_to_the_tokens(tmp_path):
    import threading
    import time

    order = []
    held = threading.Event()
    release = threading.Event()

    def first():
        with spicerun.core_token(tmp_path, cores=2, priority=False) as number:
            order.append(("first", number))
            held.set()
            release.wait(5)
        order.append(("first done", number))

    def second():
        held.wait(5)
        with spicerun.core_token(tmp_path, cores=2, priority=False, poll=0.01) as number:
            order.append(("second", number))

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    held.wait(5)
    time.sleep(0.2)
    # the second run waits: the only token open to it is held
    assert order == [("first", 1)]
    # a priority run takes the reserved token meanwhile
    with spicerun.core_token(tmp_path, cores=2, priority=True, poll=0.01) as number:
        assert number == 0
    release.set()
    for thread in threads:
        thread.join(5)
    assert order == [("first", 1), ("first done", 1), ("second", 1)]


def test_core_token_is_released_when_the_block_fails(tmp_path):
    with pytest.raises(RuntimeError):
        with spicerun.core_token(tmp_path, cores=1, priority=False):
            raise RuntimeError("deck failed")
    with spicerun.core_token(tmp_path, cores=1, priority=False, poll=0.01) as number:
        assert number == 0
