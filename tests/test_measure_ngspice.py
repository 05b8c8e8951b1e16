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
