"""CPU time of the sign-off benches"""

import re
import sys
from collections import defaultdict
from pathlib import Path

LOGS = ("run.log", "post.log", "command.log")
CPU_LINE = re.compile(r"^cpu_s = ([-+0-9.eE]+)\s*$")


class CpuError(Exception):
    """A bench printed no CPU time, or printed one that cannot be read."""


def bench_of(log, root):
    """Run group and bench of a log under a sign-off folder: the folders above spec/ and the one below it.

    A fault judged by a command of its own has that command's output in faults/NAME/command.log, and
    its run on the clean copy in faults/clean-*.log; each counts as the bench "command". Any other log
    outside every spec folder is the sign-off command's own, and has no bench (None).
    """
    parts = log.relative_to(root).parts
    if parts[0] == "faults" and (len(parts) == 3 and parts[2] == "command.log"
                                 or len(parts) == 2 and parts[1].startswith("clean-")):
        return "/".join(parts[:-1]) if len(parts) == 3 else "faults/clean", "command"
    if "spec" not in parts[:-1]:
        return None
    index = parts.index("spec")
    if index + 2 >= len(parts):
        raise CpuError(f"{log}: no bench folder below spec")
    group = "/".join(parts[:index]) or "."
    return group, parts[index + 1]


def cpu_seconds(log):
    """Sum of the cpu_s lines of one log, None where it has none."""
    total = None
    for line in log.read_text(errors="replace").splitlines():
        if not line.startswith("cpu_s"):
            continue
        match = CPU_LINE.match(line)
        if not match:
            raise CpuError(f"{log}: unparsed line {line!r}")
        value = float(match.group(1))
        if not value >= 0:
            raise CpuError(f"{log}: CPU time {value} is not a time")
        total = (total or 0.0) + value
    return total


def collect(root):
    """CPU seconds of every bench under a sign-off folder, and the benches that printed none."""
    root = Path(root)
    if not root.is_dir():
        raise CpuError(f"{root}: no such folder")
    seconds = defaultdict(float)
    runs = defaultdict(int)
    silent = set()
    logs = {path for name in LOGS for path in root.rglob(name)} | set(root.glob("faults/clean-*.log"))
    for log in sorted(logs):
        key = bench_of(log, root)
        if key is None:
            continue
        value = cpu_seconds(log)
        if log.name == "post.log" and value is None:
            continue
        if value is None:
            silent.add(key)
            continue
        seconds[key] += value
        runs[key] += 1
    if not seconds and not silent:
        raise CpuError(f"{root}: no bench logs")
    return dict(seconds), dict(runs), sorted(silent - set(seconds))


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m qpll.cpu BUILD/signoff/NAME", file=sys.stderr)
        return 2
    try:
        seconds, runs, silent = collect(argv[1])
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1

    # Print one line a bench, then the sum
    print(f"CPU time of the benches under {argv[1]}")
    for (group, bench), value in sorted(seconds.items()):
        print(f"  {group:24s} {bench:12s} {runs[(group, bench)]:4d} runs {value:9.1f} s")
    for group, bench in silent:
        print(f"  {group:24s} {bench:12s} printed no CPU time")
    total = sum(seconds.values())
    print(f"  total {total:.1f} s ({total / 60:.1f} CPU minutes)")
    return 1 if silent else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
