import importlib.util
import sys
from pathlib import Path

import pytest

# loaded under its own name, because benches/run.py is imported as run elsewhere
RUNNER = Path(__file__).resolve().parent.parent / "benches" / "logic" / "run.py"
spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_good_output_gives_its_counts():
    assert run.check_run(0, read("logic_bench_good.log"), "bench_failures") == 0
    assert run.check_run(0, read("logic_reset_good.log"), "reset_unknowns") == 3


def test_missing_figure_fails():
    with pytest.raises(run.BenchError):
        run.check_run(0, read("logic_bench_missing.log"), "bench_failures")


def test_other_figure_is_not_taken():
    with pytest.raises(run.BenchError):
        run.check_run(0, read("logic_reset_good.log"), "bench_failures")


def test_garbled_figure_fails():
    with pytest.raises(run.BenchError):
        run.check_run(0, read("logic_bench_garbled.log"), "bench_failures")


def test_figure_printed_twice_fails():
    text = read("logic_bench_good.log") + "bench_failures = 0\n"
    with pytest.raises(run.BenchError):
        run.check_run(0, text, "bench_failures")


def test_negative_count_fails():
    with pytest.raises(run.BenchError):
        run.check_run(0, "bench_failures = -2\n", "bench_failures")


def test_crash_fails_even_with_a_figure():
    with pytest.raises(run.BenchError):
        run.check_run(1, read("logic_bench_good.log"), "bench_failures")


def test_fatal_stop_fails():
    with pytest.raises(run.BenchError):
        run.check_run(1, read("logic_bench_fatal.log"), "bench_failures")


def test_simulator_error_with_clean_exit_fails():
    with pytest.raises(run.BenchError):
        run.check_run(0, read("logic_bench_vvp_error.log"), "bench_failures")


def test_simulate_reads_a_clean_command(tmp_path):
    command = [sys.executable, "-c", f"print(open({str(CASES / 'logic_reset_good.log')!r}).read())"]
    assert run.simulate(command, tmp_path / "reset.log", "reset_unknowns") == 3
    assert "reset_unknowns = 3" in (tmp_path / "reset.log").read_text()


def test_simulate_fails_on_a_crashing_command(tmp_path):
    script = f"print(open({str(CASES / 'logic_bench_good.log')!r}).read()); raise SystemExit(3)"
    with pytest.raises(run.BenchError):
        run.simulate([sys.executable, "-c", script], tmp_path / "bench.log", "bench_failures")
