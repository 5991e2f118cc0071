# Controller bench results tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import controller_bench  # noqa: E402
from benches.controller_bench import ResultsError, count_failures, read_results  # noqa: E402

CASES = ROOT / "tests" / "cases"
FIVE = ("alpha", "bravo", "charlie", "delta", "echo")


def test_two_of_five_failed():
    cases = read_results(CASES / "cocotb_results_two_of_five.xml", FIVE)
    assert [name for name, _ in cases] == list(FIVE)
    assert [name for name, passed in cases if not passed] == ["bravo", "delta"]
    assert count_failures(cases) == 2


def test_all_pass():
    cases = read_results(CASES / "cocotb_results_all_pass.xml", FIVE[:3])
    assert len(cases) == 3
    assert count_failures(cases) == 0


def test_skipped_case_counts_as_failed():
    cases = read_results(CASES / "cocotb_results_skipped.xml")
    assert count_failures(cases) == 1


def test_missing_file_raises(tmp_path):
    with pytest.raises(ResultsError):
        read_results(tmp_path / "results.xml")


def test_garbled_file_raises():
    with pytest.raises(ResultsError):
        read_results(CASES / "cocotb_results_garbled.xml")


def test_no_cases_raises():
    with pytest.raises(ResultsError):
        read_results(CASES / "cocotb_results_no_cases.xml")


def test_case_count_differs_raises():
    with pytest.raises(ResultsError):
        read_results(CASES / "cocotb_results_all_pass.xml", FIVE)
    with pytest.raises(ResultsError):
        read_results(CASES / "cocotb_results_two_of_five.xml", FIVE[:3])


def test_renamed_case_raises():
    renamed = ("alpha", "bravo", "charlie", "delta", "foxtrot")
    with pytest.raises(ResultsError):
        read_results(CASES / "cocotb_results_two_of_five.xml", renamed)


def test_bench_cases_match_test_module():
    source = (ROOT / "tests" / "controller" / "test_controller.py").read_text()
    names = []
    lines = source.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("@cocotb.test"):
            names.append(lines[number + 1].split("def ")[1].split("(")[0])
    assert tuple(names) == controller_bench.CASES


def test_bench_reports_failures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(controller_bench, "CASES", FIVE)
    monkeypatch.setattr(controller_bench, "simulate", lambda work: CASES / "cocotb_results_two_of_five.xml")
    controller_bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "failures = 2"
    assert "case bravo: FAIL" in lines


def test_bench_fails_on_wrong_count(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(controller_bench, "simulate", lambda work: CASES / "cocotb_results_all_pass.xml")
    with pytest.raises(SystemExit) as exit_info:
        controller_bench.main()
    assert exit_info.value.code not in (0, None)
    assert "failures =" not in capsys.readouterr().out


def test_bench_fails_when_simulation_cannot_run(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "controller.sv"
    broken.write_text("module controller (input logic TEST;\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(controller_bench, "SOURCE", broken)
    with pytest.raises(SystemExit) as exit_info:
        controller_bench.main()
    assert exit_info.value.code not in (0, None)
    assert "failures =" not in capsys.readouterr().out
