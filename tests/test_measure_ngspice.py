import threading
import time

from measure import ngspice


def test_slots_limit_the_runs_at_once(tmp_path):
    running, most = [0], [0]
    guard = threading.Lock()

    def one():
        with ngspice.slot(tmp_path, 2):
            with guard:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.3)
            with guard:
                running[0] -= 1

    threads = [threading.Thread(target=one) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2
    assert list((tmp_path / "queue").iterdir()) == []


def order_of_waiters(folder, waiters):
    """Names in the order they got the one slot, each arriving 50 ms after the one before while it is held."""
    order = []
    first = threading.Event()

    def holder():
        with ngspice.slot(folder, 1):
            first.set()
            time.sleep(0.5)

    def waiter(name, queue_class):
        with ngspice.slot(folder, 1, queue_class):
            order.append(name)

    threads = [threading.Thread(target=holder)]
    threads[0].start()
    first.wait()
    for name, queue_class in waiters:
        threads.append(threading.Thread(target=waiter, args=(name, queue_class)))
        threads[-1].start()
        time.sleep(0.05)
    for thread in threads:
        thread.join()
    return order


def test_slots_go_in_order_of_arrival(tmp_path):
    assert order_of_waiters(tmp_path, [(number, 1) for number in range(4)]) == [0, 1, 2, 3]


def test_a_dead_process_ticket_is_dropped(tmp_path):
    queue = tmp_path / "queue"
    queue.mkdir()
    # a ticket older than any new one, of a process that no longer runs
    (queue / f"0_{0:020d}_{2 ** 22 + 12345}_1").touch()
    done = []

    def one():
        with ngspice.slot(tmp_path, 1):
            done.append(True)

    thread = threading.Thread(target=one)
    thread.start()
    thread.join(5)
    assert done == [True]
    assert list(queue.iterdir()) == []


def test_a_failure_inside_frees_the_slot(tmp_path):
    try:
        with ngspice.slot(tmp_path, 1):
            raise RuntimeError("run failed")
    except RuntimeError:
        pass
    with ngspice.slot(tmp_path, 1):
        pass


def test_a_lower_class_goes_before_earlier_arrivals(tmp_path):
    waiters = [("wide", 1), ("wider", 1), ("chain", 0)]
    assert order_of_waiters(tmp_path, waiters) == ["chain", "wide", "wider"]


def write_deck(folder, title, included):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(included)
    return f"* {title}\n.include \"{folder / 'cells.spice'}\"\nR1 a 0 1k\n.control\nwrdata out.dat v(a)\n.endc\n"


def test_decks_that_differ_only_in_comments_and_folders_share_a_digest(tmp_path):
    first = write_deck(tmp_path / "model", "model", "* The cells of bench model\n.subckt x a\n.ends\n")
    second = write_deck(tmp_path / "loop", "loop", "* The cells of bench loop\n.subckt x a\n.ends\n")
    assert ngspice.deck_digest(tmp_path / "model", first) == ngspice.deck_digest(tmp_path / "loop", second)


def test_a_changed_include_changes_the_digest(tmp_path):
    first = write_deck(tmp_path / "model", "model", ".subckt x a\n.ends\n")
    second = write_deck(tmp_path / "loop", "loop", ".subckt x a b\n.ends\n")
    assert ngspice.deck_digest(tmp_path / "model", first) != ngspice.deck_digest(tmp_path / "loop", second)


def test_library_sections_and_nested_includes_are_followed(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "inner.lib").write_text(".model n nmos\n")
    (tmp_path / "models" / "corner.lib").write_text(".LIB typ\n.include inner.lib\n.ENDL\n")
    deck = f".lib {tmp_path / 'models' / 'corner.lib'} typ\n"
    before = ngspice.deck_digest(tmp_path, deck)
    assert before is not None
    (tmp_path / "models" / "inner.lib").write_text(".model n nmos level=1\n")
    assert ngspice.deck_digest(tmp_path, deck) != before


def test_a_missing_include_is_never_shared(tmp_path):
    assert ngspice.deck_digest(tmp_path, ".include nowhere.spice\n") is None


def test_a_stored_run_is_handed_to_the_next_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(ngspice, "SHARE", True)
    first = write_deck(tmp_path / "model", "model", ".subckt x a\n.ends\n")
    second = write_deck(tmp_path / "loop", "loop", ".subckt x a\n.ends\n")
    with ngspice.shared_result(tmp_path / "model", "run", first) as (store, text):
        assert text is None
        (tmp_path / "model" / "out.dat").write_text("1 2\n")
        store("log of the run\nRUN DONE\n")
    with ngspice.shared_result(tmp_path / "loop", "run", second) as (store, text):
        assert store is None
        assert text == "log of the run\nRUN DONE\n"
    assert (tmp_path / "loop" / "out.dat").read_text() == "1 2\n"


def test_nothing_is_shared_unless_the_bench_asks(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SHARED", tmp_path / "shared")
    deck = write_deck(tmp_path / "model", "model", ".subckt x a\n.ends\n")
    with ngspice.shared_result(tmp_path / "model", "run", deck) as (store, text):
        assert (store, text) == (None, None)
    assert not (tmp_path / "shared").exists()


def test_a_run_without_its_output_is_not_stored(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(ngspice, "SHARE", True)
    deck = write_deck(tmp_path / "model", "model", ".subckt x a\n.ends\n")
    with ngspice.shared_result(tmp_path / "model", "run", deck) as (store, text):
        store("log\n")
    with ngspice.shared_result(tmp_path / "model", "run", deck) as (store, text):
        assert text is None and store is not None
