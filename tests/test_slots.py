import threading

import pytest

from bendiv import spice
from bendiv.spice import IDLE, NORMAL, URGENT, Slots, current_rank, in_parallel, ranked

RC_DECK = """rc step
v1 in 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p
.control
tran 5p 4n
.endc
.end
"""

# a guard against a hung test only, never part of what is judged
GUARD_S = 60


def waiting_count(slots, count):
    with slots.condition:
        assert slots.condition.wait_for(lambda: len(slots.waiting) == count, GUARD_S)


def holder(slots, rank, entered, release, order=None, label=None):
    def body():
        with slots.held(rank):
            if order is not None:
                order.append(rank if label is None else label)
            entered.set()
            release.wait(GUARD_S)
    thread = threading.Thread(target=body)
    thread.start()
    return thread


def test_slots_bound_the_runs_at_once():
    slots = Slots(2)
    release = threading.Event()
    entered = [threading.Event() for _ in range(3)]
    threads = [holder(slots, NORMAL, event, release) for event in entered[:2]]
    for event in entered[:2]:
        assert event.wait(GUARD_S)
    threads.append(holder(slots, NORMAL, entered[2], release))
    waiting_count(slots, 1)
    assert not entered[2].is_set()
    assert slots.free == 0

    release.set()
    for thread in threads:
        thread.join(GUARD_S)
    assert entered[2].is_set()
    assert slots.free == 2
    assert slots.busy_peak == 2


@pytest.mark.parametrize("first, second", [(NORMAL, URGENT), (URGENT, NORMAL), (IDLE, NORMAL)])
def test_lower_rank_goes_first_whatever_the_order_of_asking(first, second):
    slots = Slots(1)
    release_holder, release_rest = threading.Event(), threading.Event()
    order = []
    held = threading.Event()
    threads = [holder(slots, NORMAL, held, release_holder)]
    assert held.wait(GUARD_S)
    threads.append(holder(slots, first, threading.Event(), release_rest, order))
    waiting_count(slots, 1)
    threads.append(holder(slots, second, threading.Event(), release_rest, order))
    waiting_count(slots, 2)

    release_holder.set()
    release_rest.set()
    for thread in threads:
        thread.join(GUARD_S)
    assert order == sorted([first, second])


def test_equal_ranks_go_in_the_order_they_asked():
    slots = Slots(1)
    release_holder, release_rest = threading.Event(), threading.Event()
    order = []
    held = threading.Event()
    threads = [holder(slots, NORMAL, held, release_holder)]
    assert held.wait(GUARD_S)
    for index, label in enumerate(("first", "second", "third")):
        threads.append(holder(slots, NORMAL, threading.Event(), release_rest, order, label))
        waiting_count(slots, index + 1)

    release_holder.set()
    release_rest.set()
    for thread in threads:
        thread.join(GUARD_S)
    assert order == ["first", "second", "third"]


def test_no_slots_is_refused():
    with pytest.raises(ValueError):
        Slots(0)


def test_pools_carry_the_rank_of_the_thread_that_starts_them():
    assert current_rank() == NORMAL
    with ranked(URGENT):
        assert in_parallel([current_rank, current_rank]) == [URGENT, URGENT]
    assert current_rank() == NORMAL
    assert in_parallel([current_rank]) == [NORMAL]


def test_runs_wait_for_their_slot(tmp_path, monkeypatch):
    slots = Slots(2)
    monkeypatch.setattr(spice, "slots", slots)
    folders = []
    for index in range(5):
        folder = tmp_path / f"run{index}"
        folder.mkdir()
        (folder / "deck.sp").write_text(RC_DECK)
        folders.append(folder)
    in_parallel([lambda folder=folder: spice.run("deck.sp", folder) for folder in folders], 5)
    assert 1 <= slots.busy_peak <= 2
    assert slots.free == 2
