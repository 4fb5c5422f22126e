import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run_flow  # noqa: E402

TIMING = """slack slow setup 0.0085
slack slow hold 0.2500
slack fast setup 1.5000
slack fast hold 0.1324
outputs slow max

max_delay/setup group clk_pin

Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
cal_done (output)                       2.500    2.475    0.025 (MET)

outputs slow min
d[3] (output)                           0.200    1.987    1.787 (MET)
outputs fast max
d[4] (output)                           2.500    0.971    1.529 (MET)
outputs fast min
min_delay/hold group clk_pin
d[4] (output)                           0.200    0.755    0.555 (MET)
"""


def test_parse_timing_known_report():
    slacks, outputs = run_flow.parse_timing(TIMING)
    assert min(slacks["slow", "setup"], slacks["fast", "setup"]) == 0.0085
    assert min(slacks["slow", "hold"], slacks["fast", "hold"]) == 0.1324
    assert outputs["slow", "max"] == 2.475
    assert outputs["fast", "min"] == 0.755


def test_parse_timing_missing_or_garbled():
    with pytest.raises(ValueError):
        run_flow.parse_timing(TIMING.replace("slack fast hold 0.1324\n", ""))
    with pytest.raises(ValueError):
        run_flow.parse_timing(TIMING.replace("0.0085", "nan"))
    with pytest.raises(ValueError):
        run_flow.parse_timing(TIMING.split("outputs slow max")[0])
