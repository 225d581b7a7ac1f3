import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic)


def test_count_from_bench_log():
    text = (CASES / "logic_bench.log").read_text()
    assert logic.read_count(text, "failures") == 3
    assert logic.read_count(text, "unknown") == 1


def test_missing_figure_fails():
    text = (CASES / "logic_bench.log").read_text()
    with pytest.raises(logic.LogicError):
        logic.read_count(text, "x_outputs")


def test_negative_count_fails():
    with pytest.raises(logic.LogicError):
        logic.read_count((CASES / "logic_garbled.log").read_text(), "failures")


def test_repeated_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.read_count((CASES / "logic_twice.log").read_text(), "failures")


def test_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.read_count("", "failures")


def test_compile_error_exits_nonzero(tmp_path, monkeypatch):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial $display(\"failures = 0\") endmodule\n")
    monkeypatch.setattr(logic, "BENCHES", {"failures": [broken]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0


def test_bench_without_figure_exits_nonzero(tmp_path, monkeypatch):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module silent_tb; initial $finish; endmodule\n")
    monkeypatch.setattr(logic, "BENCHES", {"failures": [silent]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0


def bench_printing(folder, name, lines):
    bench = folder / f"{name}.sv"
    shown = "".join(f'$display("{line}"); ' for line in lines)
    bench.write_text(f"module {name}; initial begin {shown}$finish; end endmodule\n")
    return bench


def test_counts_of_two_benches_add_up(tmp_path, monkeypatch, capsys):
    first = bench_printing(tmp_path, "first_tb", ["failures = 2"])
    second = bench_printing(tmp_path, "second_tb", ["checks = 40", "failures = 3"])
    monkeypatch.setattr(logic, "BENCHES", {"failures": [first, second]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 5"]


@pytest.mark.parametrize("lines", [[], ["failures = -1"], ["failures = 0", "failures = 0"]])
def test_second_bench_without_one_count_fails(tmp_path, monkeypatch, capsys, lines):
    first = bench_printing(tmp_path, "first_tb", ["failures = 0"])
    second = bench_printing(tmp_path, "second_tb", lines)
    monkeypatch.setattr(logic, "BENCHES", {"failures": [first, second]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0
    assert "failures" not in capsys.readouterr().out
