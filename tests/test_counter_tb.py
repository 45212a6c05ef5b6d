from pathlib import Path

import pytest

from aurvo import counter_tb
from aurvo.counter_tb import BenchError

CLEAN_LOG = (Path(__file__).parent / "cases" / "counter_tb.log").read_text()


def without(log, line):
    assert line + "\n" in log
    return log.replace(line + "\n", "")


# parsing

def test_clean_log():
    result = counter_tb.parse(CLEAN_LOG)
    assert result.failures == 0
    assert result.unknown_outputs == 0
    assert not result.failed and not result.missing


def test_unknown_count_is_read():
    log = CLEAN_LOG.replace("unknown reset: 0", "unknown reset: 9")
    assert counter_tb.parse(log).unknown_outputs == 9


def test_unknown_counts_add_up():
    log = (CLEAN_LOG.replace("unknown reset: 0", "unknown reset: 9")
           .replace("unknown chop_reset: 0", "unknown chop_reset: 3"))
    assert counter_tb.parse(log).unknown_outputs == 12


def test_one_failure():
    log = CLEAN_LOG.replace("case midscale: pass",
                            "case midscale: FAIL window 0 code 140, expected 127 to 129")
    result = counter_tb.parse(log)
    assert result.failures == 1
    assert result.failed == {"midscale": "FAIL window 0 code 140, expected 127 to 129"}


def test_missing_case_is_a_failure():
    result = counter_tb.parse(without(CLEAN_LOG, "case count_wrap: pass"))
    assert result.failures == 1
    assert result.missing == ["count_wrap"]


def test_chopped_failure():
    log = CLEAN_LOG.replace("case chop_odd_sum: pass",
                            "case chop_odd_sum: FAIL window 1 code 128 from counts 236 and 277, "
                            "expected 129")
    result = counter_tb.parse(log)
    assert result.failures == 1
    assert list(result.failed) == ["chop_odd_sum"]


def test_reset_tests_alone_fail_every_other_case():
    log = "case reset: pass\nunknown reset: 0\ncase chop_reset: pass\nunknown chop_reset: 0\n"
    result = counter_tb.parse(log)
    assert result.failures == len(counter_tb.CASES) - 2


@pytest.mark.parametrize("log", [
    "",
    without(CLEAN_LOG, "case reset: pass"),
    without(CLEAN_LOG, "unknown reset: 0"),
    without(CLEAN_LOG, "case chop_reset: pass"),
    without(CLEAN_LOG, "unknown chop_reset: 0"),
    CLEAN_LOG.replace("unknown reset: 0", "unknown midscale: 0"),
    CLEAN_LOG.replace("case midscale: pass", "case midscale: passed"),
    CLEAN_LOG.replace("case midscale: pass", "case midscale: FAIL"),
    CLEAN_LOG.replace("case midscale: pass", "case midscale pass"),
    CLEAN_LOG.replace("case midscale: pass", "case mid scale: pass"),
    CLEAN_LOG.replace("case midscale: pass", "case midscale_40mhz: pass"),
    CLEAN_LOG.replace("unknown reset: 0", "unknown reset: none"),
    CLEAN_LOG + "case midscale: pass\n",
], ids=["empty", "no_reset_case", "no_unknown_line", "no_chop_reset_case",
        "no_chop_unknown_line", "unknown_line_of_other_case", "verdict", "fail_without_reason",
        "no_colon", "name", "unlisted_case", "unknown_count", "repeated_case"])
def test_bad_log_raises(log):
    with pytest.raises(BenchError):
        counter_tb.parse(log)


def test_missing_simulator_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(counter_tb.shutil, "which", lambda name: None)
    with pytest.raises(BenchError, match="not on PATH"):
        counter_tb.run(tmp_path)


def test_compile_error_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(counter_tb, "SOURCES", [*counter_tb.SOURCES, "benches/no_such_file.sv"])
    with pytest.raises(BenchError, match="iverilog exited"):
        counter_tb.run(tmp_path)


# the bench itself, a fraction of a second in Icarus

def test_bench_passes(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert counter_tb.main() == 0
    assert capsys.readouterr().out == "failures=0\nunknown_outputs=0\n"
