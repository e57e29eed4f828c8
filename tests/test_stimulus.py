import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import stimulus  # noqa: E402

SCALE = {"u": 1e-6, "n": 1e-9}


def seconds(word):
    return float(word[:-1]) * SCALE[word[-1]] if word[-1] in SCALE else float(word)


def loading_edge(index):
    """Time of the clock edge that loads entry index of a sequence."""
    return stimulus.TFIRST + (stimulus.IGNORED_EDGES + index) * stimulus.TCLK


def deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def test_read_times_follow_the_stimulus():
    for name in ("function", "update"):
        for first, period in re.findall(r"let tread = (\S+) \+ \(\d+ \+ (?:4\*)?k\)\*(\S+) - 2n", deck(name)):
            assert abs(seconds(first) - stimulus.TFIRST) < 1e-15
            assert abs(seconds(period) - stimulus.TCLK) < 1e-15
    assert "(3 + k)" in deck("function")
    [fast] = re.findall(r"\((\d+) \+ (?:4\*)?k\)", deck("update"))
    assert int(fast) == stimulus.IGNORED_EDGES + 1


def test_update_codes_match():
    composed = re.search(r"compose code values (.*)", deck("update"))[1].split()
    assert [int(code) for code in composed] == stimulus.UPDATE_CODES


def test_settling_edges_match():
    steps = stimulus.steps()
    edges = [loading_edge(index) for index in range(1, len(steps)) if steps[index] != steps[index - 1]]
    config = (ROOT / "signoff/stovik.toml").read_text()
    given = [float(word) for word in re.search(r"stovik\.settling \S+ --edges (\S+)", config)[1].split(",")]
    assert len(given) == len(edges) == 2
    for time, edge in zip(given, edges):
        assert abs(time - edge) < 1e-12
    measured = [seconds(word) for word in re.findall(r"find v\(xcore\.vswh\) at=(\S+)", deck("settling"))]
    for (before, after), edge in zip(zip(measured[::2], measured[1::2]), edges):
        assert edge - 3e-9 < before < edge
        assert abs(after - edge - 100e-9) < 1e-12 + 0.5e-10


def test_power_window_is_whole_periods_after_the_first_edges():
    window = [seconds(word) for word in re.search(r"avg i\(vdd\) from=(\S+) to=(\S+)", deck("power")).groups()]
    assert abs(window[0] - loading_edge(2)) < 1e-12
    periods = (window[1] - window[0]) / stimulus.TCLK
    assert abs(periods - round(periods)) < 1e-5 and round(periods) % 2 == 0
