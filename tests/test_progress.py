import io

import pytest

from lauwin.progress import Progress, duration


class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


@pytest.mark.parametrize("seconds, text", [
    (0, "0 s"), (0.4, "0 s"), (36, "36 s"), (59.4, "59 s"), (59.6, "1 min 0 s"), (65, "1 min 5 s"),
    (3599, "59 min 59 s"), (3600, "1 h 0 min 0 s"), (3723, "1 h 2 min 3 s"), (90061, "25 h 1 min 1 s"),
])
def test_durations_name_their_units(seconds, text):
    assert duration(seconds) == text


def test_progress_lines_give_times_with_units():
    stream, clock = io.StringIO(), Clock()
    progress = Progress(stream=stream, clock=clock)
    progress(10, 100)
    clock.now = 65
    progress(20, 100)
    clock.now = 3725
    progress(100, 100)
    assert stream.getvalue().splitlines() == [
        "window: 10/100 points, 0 s elapsed, time left unknown",
        "window: 20/100 points, 1 min 5 s elapsed, about 4 min 20 s left",
        "window: 100/100 points, 1 h 2 min 5 s elapsed",
    ]
