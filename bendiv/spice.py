import heapq
import itertools
import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from .measure import MeasurementError


class SpiceError(MeasurementError):
    pass


# ngspice often exits 0 after these, and a failed meas leaves its old value behind
FATAL_MESSAGES = (
    "Error",
    "ERROR",
    "error:",
    "Timestep too small",
    "simulation(s) aborted",
    "Simulation interrupted",
    "doAnalyses:",
    "no such vector",
    "no such variable",
    "is not available",
    "failed!",
    "no simulations run",
    "can't find model",
    "could not find",
    "unknown subckt",
    "iteration limit reached",
    "not a valid",
)

# A transient halted by its own stop command prints the condition and then this line. When an
# earlier step of the run has left an error message behind (a failed gmin stepping before the
# operating point converged), ngspice prints that stale message in place of "pause requested",
# so a doAnalyses line right after the condition counts as the pause and no other does.
PAUSE_LINE = "doAnalyses: pause requested"
STOP_MET = "condition met: stop"

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")

# meas appends where it looked, as in "d = 6.9e-10 targ= 1.7e-09 trig= 1.0e-09"
VALUE = re.compile(rf"^({NUMBER})((?:\s+(?:from|to|at|targ|trig)=\s*{NUMBER})*)$")


# ngspice runs of one bench process at once, one thread each. BENDIV_SPICE_RUNS lowers the count
# on a shared machine, and the figures do not depend on it.
PARALLEL_RUNS = int(os.environ.get("BENDIV_SPICE_RUNS", "3"))

URGENT = 0
NORMAL = 1
IDLE = 2


class Slots:
    """A count of ngspice runs that may run at once. A waiting run of lower rank goes first, and
    runs of equal rank go in the order they asked."""

    def __init__(self, count):
        if count < 1:
            raise ValueError(f"{count} slots")
        self.count = count
        self.free = count
        self.busy_peak = 0
        self.waiting = []
        self.tickets = itertools.count()
        self.condition = threading.Condition()

    @contextmanager
    def held(self, rank):
        with self.condition:
            ticket = (rank, next(self.tickets))
            heapq.heappush(self.waiting, ticket)
            self.condition.wait_for(lambda: self.free > 0 and self.waiting[0] == ticket)
            heapq.heappop(self.waiting)
            self.free -= 1
            self.busy_peak = max(self.busy_peak, self.count - self.free)
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


slots = Slots(PARALLEL_RUNS)
_thread = threading.local()


def current_rank():
    return getattr(_thread, "rank", NORMAL)


@contextmanager
def ranked(rank):
    """Runs started by this thread, and by the pools it starts through in_parallel, wait at
    this rank."""
    previous = current_rank()
    _thread.rank = rank
    try:
        yield
    finally:
        _thread.rank = previous


def carrying_rank(job, rank=None):
    rank = current_rank() if rank is None else rank

    def call():
        with ranked(rank):
            return job()
    return call


def in_parallel(jobs, workers=PARALLEL_RUNS):
    """Results of the jobs in their order. The slots, not the pool, bound the ngspice runs."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(carrying_rank(job)) for job in jobs]
        return [future.result() for future in futures]


def fatal_lines(log, stops=False):
    found = []
    previous = ""
    for line in log.splitlines():
        # the progress counter rewrites one line with carriage returns
        for piece in line.split("\r"):
            if not piece.strip():
                continue
            paused = STOP_MET in previous and piece.strip().startswith("doAnalyses:")
            previous = piece
            if stops and (piece.strip() == PAUSE_LINE or paused):
                continue
            if any(message in piece for message in FATAL_MESSAGES):
                found.append(piece.strip())
    return found


def pauses(log):
    """How many times the transient stopped on its own stop command."""
    pieces = [piece.strip() for line in log.splitlines() for piece in line.split("\r")
              if piece.strip()]
    return sum(1 for before, after in zip(pieces, pieces[1:])
               if STOP_MET in before and after.startswith("doAnalyses:"))


def paused(log):
    return pauses(log) > 0


def run(deck_path, cwd, log_name=None, expect=(), stops=False):
    cwd = Path(cwd)
    if not cwd.is_dir():
        raise SpiceError(f"run folder {cwd} does not exist")
    deck = Path(deck_path)
    if not (deck if deck.is_absolute() else cwd / deck).is_file():
        raise SpiceError(f"deck {deck} not found in {cwd}")

    return checked(deck, cwd, *ngspice(deck, cwd), log_name, expect, stops)


class CpuTime:
    """CPU seconds of the finished ngspice runs of this process, from each child's own rusage."""

    def __init__(self):
        self.seconds = 0.0
        self.runs = 0
        self.lock = threading.Lock()

    def add(self, usage):
        with self.lock:
            self.seconds += usage.ru_utime + usage.ru_stime
            self.runs += 1


cpu_time = CpuTime()


def reap(process):
    """Waits for an ngspice process, adds its CPU time, and returns its exit code."""
    if process.returncode is None:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu_time.add(usage)
    return process.returncode


def print_cpu_time():
    print(f"# cpu time of this bench's ngspice runs: {cpu_time.seconds:.0f} s in "
          f"{cpu_time.runs} runs")


def ngspice(deck, cwd):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with slots.held(current_rank()):
            process = subprocess.Popen(
                ["ngspice", "-D", "num_threads=1", "-b", str(deck)],
                cwd=cwd, env=environment, stdin=subprocess.DEVNULL,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
            output = process.stdout.read()
            process.stdout.close()
            returncode = reap(process)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    return returncode, output.decode(errors="replace")


def checked(deck, cwd, returncode, log, log_name, expect, stops=False):
    if log_name is not None:
        (cwd / log_name).write_text(log)

    where = f"{deck} in {cwd}"
    fatal = fatal_lines(log, stops)
    if returncode != 0:
        raise SpiceError(f"ngspice exited with {returncode} on {where}\n"
                         + "\n".join(fatal[:20] or _tail(log)))
    if fatal:
        raise SpiceError(f"ngspice reported errors on {where}:\n" + "\n".join(fatal[:20]))

    if expect:
        values = meas_values(log)
        missing = [name for name in expect if name not in values]
        if missing:
            raise SpiceError(f"{where} printed no value for {', '.join(missing)}")
    return log


def meas_values(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match is None:
            continue
        name, text = match.groups()
        number = VALUE.match(text)
        if number is None:
            raise SpiceError(f"{name} is printed as {text!r}, not a number")
        value = float(number.group(1))
        if not math.isfinite(value):
            raise SpiceError(f"{name} is printed as {text!r}, not a finite number")

        # meas echoes its own result, so a name may come twice at different precision
        if name in values and not math.isclose(values[name], value, rel_tol=1e-4, abs_tol=1e-300):
            raise SpiceError(f"{name} is printed twice with different values "
                             f"({values[name]:g} and {value:g})")
        values[name] = value
    return values


def _tail(log, count=20):
    return [line.split("\r")[-1] for line in log.splitlines()[-count:]]
