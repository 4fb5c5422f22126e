import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

GOOD = """calibration 44 cycles
FAIL 52.000 ns: directed run 0, channel 2: TP 8 TN 0 during vote 0 of window 1, expected 0 and 8
UNKNOWN 2.160 ns: macro logic cal
summary failures 3 unknown_outputs 2
benches/logic/logic_tb.sv:428: $finish called at 3906000 (1ps)
"""


# OUTPUT OF A RUN
def test_counts_and_messages_of_a_good_output():
    failures, unknowns, messages = logic.parse(GOOD)
    assert (failures, unknowns) == (3, 2)
    assert len(messages) == 2
    assert messages[0].startswith("FAIL 52.000 ns")


def test_counts_are_not_swapped():
    failures, unknowns, _ = logic.parse("summary failures 0 unknown_outputs 7\n")
    assert (failures, unknowns) == (0, 7)


@pytest.mark.parametrize("text", [
    "",
    "calibration 44 cycles\n",
    GOOD.replace("summary failures 3 unknown_outputs 2", "summary failures 3"),
    GOOD.replace("unknown_outputs 2", "unknown_outputs x"),
    GOOD.replace("failures 3", "failures -3"),
    GOOD + "summary failures 0 unknown_outputs 0\n",
])
def test_a_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic.LogicBenchError):
        logic.parse(text)


# PARAMETER FILES
def test_quiet_copy_sets_only_the_noise_to_zero(tmp_path):
    source = tmp_path / "params.txt"
    source.write_text("ck_ns 0.40\nnoise_mv 0.44\nchannel 1 0.031250 0.331 2.5 12 2.5 12 0.002 0.003 0.25 1\n")
    target = tmp_path / "quiet.txt"
    logic.quiet_copy(source, target)
    assert target.read_text().splitlines() == [
        "ck_ns 0.40", "noise_mv 0", "channel 1 0.031250 0.331 2.5 12 2.5 12 0.002 0.003 0.25 1"]


@pytest.mark.parametrize("text", ["ck_ns 0.40\n", "noise_mv 0.44\nnoise_mv 0.5\n"])
def test_quiet_copy_needs_exactly_one_noise_line(tmp_path, text):
    source = tmp_path / "params.txt"
    source.write_text(text)
    with pytest.raises(logic.LogicBenchError):
        logic.quiet_copy(source, tmp_path / "quiet.txt")


def test_a_missing_parameter_file_fails(tmp_path, monkeypatch):
    (tmp_path / "model_params_tt.txt").write_text("noise_mv 0.44\n")
    (tmp_path / "model_params_ss.txt").write_text("noise_mv 0.44\n")
    monkeypatch.setattr(logic, "PARAMS_DIR", tmp_path)
    with pytest.raises(logic.LogicBenchError, match="model_params_ff.txt"):
        logic.runs(tmp_path)


# RUNS
def test_a_command_that_fails_is_an_error(tmp_path):
    with pytest.raises(logic.LogicBenchError):
        logic.run([sys.executable, "-c", "import sys; sys.exit(1)"], tmp_path / "run.log", "run")
    assert (tmp_path / "run.log").exists()
