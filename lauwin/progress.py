"""Progress of long runs on stderr."""

import sys


class Progress:
    """Points done of the total on stderr: one rewritten line on a terminal, every tenth otherwise."""

    def __init__(self, label: str = "window", stream=None):
        self.label = label
        self.stream = stream or sys.stderr
        self.done = None
        self.shown = -1

    def __call__(self, done: int, total: int) -> None:
        if done == self.done:
            return
        self.done = done
        if self.stream.isatty():
            self.stream.write(f"\r{self.label}: {done}/{total} points")
            if done == total:
                self.stream.write("\n")
        else:
            tenth = 10 * done // total
            if tenth == self.shown:
                return
            self.shown = tenth
            self.stream.write(f"{self.label}: {done}/{total} points\n")
        self.stream.flush()
