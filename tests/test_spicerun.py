import ast
import subprocess
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import spicerun  # noqa: E402


@pytest.fixture(autouse=True)
def own_tokens(monkeypatch, tmp_path_factory):
    # the tests' runs take tokens of their own, so a sign-off running beside them can't hold them up
    monkeypatch.setattr(spicerun, "TOKENS", tmp_path_factory.mktemp("tokens"))
    monkeypatch.setattr(spicerun, "STARTUP_GRACE", 0.0)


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
    assert list(spicerun.token_range(8, True, 3)) == list(range(8))
    assert list(spicerun.token_range(8, False, 3)) == [3, 4, 5, 6, 7]
    assert list(spicerun.token_range(8, False, 0)) == list(range(8))
    # a small machine still leaves one token to every run
    assert list(spicerun.token_range(2, False, 3)) == [1]
    assert list(spicerun.token_range(1, False, 3)) == [0]
    assert list(spicerun.token_range(1, True, 3)) == [0]
    with pytest.raises(ValueError, match="0 cores"):
        spicerun.token_range(0, False, 0)


def hold_slot(folder, slot):
    import fcntl

    handle = open(folder / f"priority{slot}.lock", "w")
    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    return handle


def test_live_priority_counts_the_held_slots(tmp_path):
    assert spicerun.live_priority(tmp_path) == 0
    first = hold_slot(tmp_path, 0)
    second = hold_slot(tmp_path, 2)
    assert spicerun.live_priority(tmp_path) == 2
    second.close()
    assert spicerun.live_priority(tmp_path) == 1
    first.close()
    assert spicerun.live_priority(tmp_path) == 0


def test_claim_priority_takes_a_free_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "PRIORITY", False)
    monkeypatch.setattr(spicerun, "_claimed", [])
    held = hold_slot(tmp_path, 0)
    assert spicerun.claim_priority(tmp_path, slots=2) == 1
    assert spicerun.PRIORITY is True
    assert spicerun.live_priority(tmp_path, slots=2) == 2
    # with every slot taken the process is still a priority one
    assert spicerun.claim_priority(tmp_path, slots=2) is None
    held.close()
    for handle in spicerun._claimed:
        handle.close()


def test_core_token_keeps_a_token_for_each_live_priority_bench(tmp_path):
    # no priority bench alive: a block bench may take token 0
    with spicerun.core_token(tmp_path, cores=3, priority=False) as number:
        assert number == 0
    slot = hold_slot(tmp_path, 0)
    with spicerun.core_token(tmp_path, cores=3, priority=False) as number:
        assert number == 1
    with spicerun.core_token(tmp_path, cores=3, priority=True) as number:
        assert number == 0
    slot.close()


def test_core_token_holds_runs_to_the_tokens(tmp_path):
    import threading
    import time

    order = []
    held = threading.Event()
    release = threading.Event()
    slot = hold_slot(tmp_path, 0)

    def first():
        with spicerun.core_token(tmp_path, cores=2, priority=False) as number:
            order.append(("first", number))
            held.set()
            release.wait(5)
            # logged before the token is let go, so the second run cannot log first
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
    slot.close()


def test_core_token_is_released_when_the_block_fails(tmp_path):
    with pytest.raises(RuntimeError):
        with spicerun.core_token(tmp_path, cores=1, priority=False):
            raise RuntimeError("deck failed")
    with spicerun.core_token(tmp_path, cores=1, priority=False, poll=0.01) as number:
        assert number == 0


def test_block_bench_waits_out_the_startup_grace(tmp_path, monkeypatch):
    import time

    monkeypatch.setattr(spicerun, "STARTUP_GRACE", 0.3)
    monkeypatch.setattr(spicerun, "_STARTED", time.monotonic())
    began = time.monotonic()
    with spicerun.core_token(tmp_path, cores=2, priority=True):
        assert time.monotonic() - began < 0.2
    with spicerun.core_token(tmp_path, cores=2, priority=False):
        assert time.monotonic() - began >= 0.29
    # after the grace a block bench takes its token at once
    began = time.monotonic()
    with spicerun.core_token(tmp_path, cores=2, priority=False):
        assert time.monotonic() - began < 0.2


BURN = "import time\nwhile time.process_time() < {seconds}:\n    pass\n"


def burn(seconds):
    end = time.process_time() + seconds
    while time.process_time() < end:
        pass


def test_cost_counts_the_process_and_its_children():
    before = spicerun.cost()
    subprocess.run([sys.executable, "-c", BURN.format(seconds=0.4)], check=True)
    after_child = spicerun.cost()
    assert 0.38 <= after_child["bench_cpu_s"] - before["bench_cpu_s"] <= 0.6
    burn(0.3)
    after_own = spicerun.cost()
    assert 0.28 <= after_own["bench_cpu_s"] - after_child["bench_cpu_s"] <= 0.45


def test_cost_keeps_wall_and_cpu_apart():
    before = spicerun.cost()
    time.sleep(0.3)
    after = spicerun.cost()
    assert after["bench_cpu_s"] - before["bench_cpu_s"] < 0.05
    assert 0.3 <= after["bench_wall_s"] - before["bench_wall_s"] < 0.6


def test_cost_wall_time_from_a_given_start():
    found = spicerun.cost(started=time.monotonic() - 5.0)
    assert 5.0 <= found["bench_wall_s"] < 5.5


@pytest.mark.parametrize("started", [float("nan"), float("inf")])
def test_cost_rejects_a_start_that_is_no_time_before_now(started):
    with pytest.raises(ValueError, match="before now"):
        spicerun.cost(started=started)


def test_cost_rejects_a_start_in_the_future():
    with pytest.raises(ValueError, match="before now"):
        spicerun.cost(started=time.monotonic() + 60)


def test_print_cost_writes_figures(capsys):
    spicerun.print_cost(started=time.monotonic() - 2.0)
    found = spicerun.values(capsys.readouterr().out, ["bench_cpu_s", "bench_wall_s"])
    assert found["bench_cpu_s"] > 0
    assert 2.0 <= found["bench_wall_s"] < 2.5


@pytest.mark.parametrize("bench", ["dtc", "vco", "pfdcp", "mmd", "power"])
def test_bench_main_prints_its_cost(bench):
    tree = ast.parse((Path(spicerun.__file__).parent / f"{bench}.py").read_text())
    main = next(node for node in tree.body if isinstance(node, ast.FunctionDef) and node.name == "main")
    called = {getattr(node.func, "attr", getattr(node.func, "id", None))
              for node in ast.walk(main) if isinstance(node, ast.Call)}
    assert "print_cost" in called
