"""Progress of long runs on stderr."""

import math
import sys
import time


def duration(seconds: float) -> str:
    """A time as "36 s", "1 min 5 s" or "1 h 2 min 3 s"."""
    seconds = int(round(seconds))
    hours, rest = divmod(seconds, 3600)
    minutes, seconds = divmod(rest, 60)
    if hours:
        return f"{hours} h {minutes} min {seconds} s"
    if minutes:
        return f"{minutes} min {seconds} s"
    return f"{seconds} s"


class Progress:
    """Runs done of the total on stderr, with the time taken, the time left and the runs resumed.

    On a terminal one line is rewritten, otherwise every tenth of the run gets a line. A sweep
    calls resume() with the runs that it takes from stored results, before it counts them, and
    the time left comes from the rate of the others. A call after a run has finished starts the
    next run's count, as a --vary or the Monte Carlo runs of a pick need.
    """

    def __init__(self, label: str = "window", stream=None, noun: str = "points", clock=time.monotonic):
        self.label = label
        self.noun = noun
        self.stream = stream or sys.stderr
        self.clock = clock
        self.restart()

    def restart(self) -> None:
        self.done = None
        self.total = None
        self.resumed = 0
        self.start = None
        self.shown = -1

    @property
    def finished(self) -> bool:
        return self.done is not None and self.done == self.total

    def begin(self) -> None:
        if self.finished:
            self.restart()
        if self.start is None:
            self.start = self.clock()

    def resume(self, count: int) -> None:
        self.begin()
        self.resumed += count

    def text(self) -> str:
        elapsed = self.clock() - self.start

        # a sweep names its stored points before it counts them
        resumed = min(self.resumed, self.done)
        parts = [f"{self.label}: {self.done}/{self.total} {self.noun}"]
        if resumed:
            parts.append(f"{resumed} resumed")
        parts.append(f"{duration(elapsed)} elapsed")
        ran = self.done - resumed
        if self.done < self.total and ran > 0 and elapsed > 0:
            parts.append(f"about {duration(math.ceil(elapsed / ran * (self.total - self.done)))} left")
        elif self.done < self.total:
            parts.append("time left unknown")
        return ", ".join(parts)

    def __call__(self, done: int, total: int) -> None:
        if (done, total) == (self.done, self.total):
            return
        self.begin()
        self.done, self.total = done, total
        if self.stream.isatty():
            # clear to the end of the line, which may have been longer
            self.stream.write(f"\r{self.text()}\x1b[K")
            if done == total:
                self.stream.write("\n")
        else:
            tenth = 10 * done // total
            if tenth == self.shown:
                return
            self.shown = tenth
            self.stream.write(self.text() + "\n")
        self.stream.flush()


class Relay:
    """Someone else's progress callback, with the resumed runs passed on to a Progress."""

    def __init__(self, callback, progress: Progress):
        self.callback = callback
        self.progress = progress

    def __call__(self, done: int, total: int) -> None:
        self.callback(done, total)

    def resume(self, count: int) -> None:
        self.progress.resume(count)
