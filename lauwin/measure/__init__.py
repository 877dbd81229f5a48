"""Figure extractors shared by the benches' post scripts and the window engine."""


class MeasureError(ValueError):
    pass
