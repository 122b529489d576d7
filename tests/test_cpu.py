"""CPU time report"""

import pytest

from qpll import cpu


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_runs_and_samples(tmp_path):
    write(tmp_path / "spec/iq/typical/1/run.log", "a = 1\ncpu_s = 10.5\n")
    write(tmp_path / "spec/iq/typical/2/run.log", "cpu_s = 20\n")
    write(tmp_path / "spec/lock/slow/command.log", "locked = 1\ncpu_s = 300\n")
    write(tmp_path / "spec/iq/typical/1/post.log", "phase = 1\n")
    seconds, runs, silent = cpu.collect(tmp_path)
    assert seconds == {(".", "iq"): 30.5, (".", "lock"): 300.0}
    assert runs[(".", "iq")] == 2
    assert silent == []


def test_fault_runs_are_grouped_apart(tmp_path):
    write(tmp_path / "spec/model/typical/command.log", "cpu_s = 100\n")
    write(tmp_path / "faults/c1/spec/model/typical/command.log", "cpu_s = 90\n")
    seconds, _, _ = cpu.collect(tmp_path)
    assert seconds[(".", "model")] == 100.0
    assert seconds[("faults/c1", "model")] == 90.0


def test_signoff_logs_outside_spec_are_skipped(tmp_path):
    write(tmp_path / "faults/c1/run.log", "SIGNOFF OPEN\n")
    write(tmp_path / "faults/c1/run/spec/model/typical/command.log", "cpu_s = 90\n")
    seconds, _, silent = cpu.collect(tmp_path)
    assert seconds == {("faults/c1/run", "model"): 90.0}
    assert silent == []


def test_bench_without_cpu_is_listed(tmp_path):
    write(tmp_path / "spec/pfd/typical/run.log", "reset_pulse_ps = 100\n")
    write(tmp_path / "spec/iq/typical/run.log", "cpu_s = 3\n")
    _, _, silent = cpu.collect(tmp_path)
    assert silent == [(".", "pfd")]
    assert cpu.main(["cpu", str(tmp_path)]) == 1


@pytest.mark.parametrize("line", ["cpu_s = fast", "cpu_s = -4", "cpu_s 12"])
def test_garbled_line_fails(tmp_path, line):
    write(tmp_path / "spec/pfd/typical/run.log", line + "\n")
    with pytest.raises(cpu.CpuError):
        cpu.collect(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(cpu.CpuError):
        cpu.collect(tmp_path / "none")
    assert cpu.main(["cpu", str(tmp_path / "none")]) == 1


def test_fault_commands_count_with_their_clean_runs(tmp_path):
    write(tmp_path / "faults/logic/command.log", "case x: FAIL\ncpu_s = 24\n")
    write(tmp_path / "faults/clean-5b43.log", "case x: PASS\ncpu_s = 17\n")
    write(tmp_path / "faults/clean-5b43.log.cmd", "python3 tb/logic_bench.py --only x\n")
    write(tmp_path / "faults/logic/patch.log", "patching file rtl/x.sv\n")
    seconds, _, silent = cpu.collect(tmp_path)
    assert seconds == {("faults/logic", "command"): 24.0, ("faults/clean", "command"): 17.0}
    assert silent == []
