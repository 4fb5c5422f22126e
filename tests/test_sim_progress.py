import sys

import pytest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sim_progress  # noqa: E402


def test_stop_time_units_and_garbage():
    assert sim_progress.stop_time("* deck\n.control\ntran 50p 2.1800e-07\n.endc\n") == 2.18e-7
    assert sim_progress.stop_time("tran 50p 300n\n") == pytest.approx(300e-9)
    assert sim_progress.stop_time("tran 50p 3us\n") == pytest.approx(3e-6)
    assert sim_progress.stop_time("no transient here\n") is None
    assert sim_progress.stop_time("tran 50p 1e-7\ntran 50p 2e-7\n") is None
    assert sim_progress.stop_time("tran 50p abc\n") is None


def test_report_reads_progress(tmp_path):
    run = tmp_path / "tt" / "convert"
    run.mkdir(parents=True)
    (run / "convert.sp").write_text("tran 50p 2.8e-07\n")
    (run / "progress.txt").write_text("128.0\n")
    assert sim_progress.report(tmp_path) == ["tt convert: 128 of 280 ns simulated"]
    (run / "progress.txt").write_text("")
    assert sim_progress.report(tmp_path) == []
