+ l=28 w=28
* a continuation line with nothing before it, for tests/test_layout_penalty.py
Rx1 x__cin x__source 0.5
