from pathlib import Path

import pytest

import logic


def test_figure_reads_one_line():
    assert logic.figure("failure: x\nfailures = 3\n", "failures", Path("run.log")) == 3


def test_missing_figure_is_refused():
    with pytest.raises(logic.BenchError):
        logic.figure("failures: 3\n", "failures", Path("run.log"))


def test_repeated_figure_is_refused():
    with pytest.raises(logic.BenchError):
        logic.figure("failures = 0\nfailures = 2\n", "failures", Path("run.log"))


def test_missing_source_fails_the_compile(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.compile_bench(tmp_path, "bench", [tmp_path / "absent.sv"])


def test_failed_compile_is_an_error(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; this is not verilog endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.compile_bench(tmp_path, "broken", [source])
