import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cores  # noqa: E402


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "FOLDER", tmp_path / "cores")
    monkeypatch.setattr(cores, "POLL", 0.01)
    monkeypatch.delenv(cores.HELD, raising=False)

    def size(tokens):
        monkeypatch.setattr(cores, "count", lambda: tokens)
    return size


def test_no_more_holders_than_tokens(pool):
    pool(2)
    running, most, lock = [0], [0], threading.Lock()

    def work():
        with cores.core():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(7)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert not any(thread.is_alive() for thread in threads)
    assert most[0] == 2


def test_priority_waiter_goes_first(pool):
    pool(1)
    order, started = [], threading.Event()

    def holder():
        with cores.core():
            started.set()
            time.sleep(0.3)

    def waiter(name, priority):
        with cores.core(priority):
            order.append(name)

    first = threading.Thread(target=holder)
    first.start()
    started.wait(5)
    normal = [threading.Thread(target=waiter, args=("normal", False)) for _ in range(6)]
    for thread in normal:
        thread.start()
    time.sleep(0.05)
    urgent = threading.Thread(target=waiter, args=("priority", True))
    urgent.start()
    for thread in [first, urgent, *normal]:
        thread.join(10)
    assert order == ["priority"] + ["normal"] * 6


def test_second_token_in_one_thread_fails(pool):
    pool(2)
    with cores.core():
        with pytest.raises(RuntimeError):
            with cores.core():
                pass
    with cores.core():
        pass


def test_token_comes_back_after_an_error(pool):
    pool(1)
    with pytest.raises(ValueError):
        with cores.core():
            raise ValueError("run failed")
    done = threading.Event()

    def again():
        with cores.core():
            done.set()

    thread = threading.Thread(target=again)
    thread.start()
    thread.join(5)
    assert done.is_set()


def test_child_of_a_holder_takes_none(pool, monkeypatch):
    pool(1)
    with cores.core():
        monkeypatch.setenv(cores.HELD, "1")
        with cores.core() as index:
            assert index is None


def test_free_token_waits_while_a_priority_run_waits(pool):
    pool(2)
    cores.FOLDER.mkdir()
    waiting = open(cores.FOLDER / "priority", "a")
    cores.fcntl.flock(waiting, cores.fcntl.LOCK_SH)
    taken = threading.Event()

    def normal():
        with cores.core():
            taken.set()

    thread = threading.Thread(target=normal)
    thread.start()
    assert not taken.wait(0.3)
    waiting.close()
    thread.join(5)
    assert taken.is_set()
