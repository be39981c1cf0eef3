"""Run cost of one signoff run: CPU seconds and simulated microseconds of every bench run and fault, read from
the logs that signoff keeps under build/signoff, with each check's wall time from its report.json.

A deck's seconds are the sum of the 'rusage time' lines of its log (one line before each reset and one at the
end). ngspice 45 keeps that 'Total analysis time' as elapsed time, so a deck's figure is its CPU time or more;
a transient deck prints simulated_us. A command bench prints cpu_s (its own and its ngspice runs' CPU time from
rusage), whole_simulated_us and whole_cpu_s for its whole-circuit runs, and whole_fallback_cpu_s for trap runs
that stopped on their time step before the gear run that replaced them; those count in the run's seconds per
simulated microsecond.

usage: run_cost.py [--title TITLE] [--command COMMAND] [--wall TEXT] ROOT... > doc/run_cost_table.rst
"""
import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from record import table  # noqa: E402

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
PRINTED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I | re.M)
TRANSIENT = re.compile(r"^\s*tran\s", re.I | re.M)
COMMAND = ("cpu_s", "whole_simulated_us", "whole_cpu_s", "whole_fallback_cpu_s")


class CostError(ValueError):
    pass


@dataclass
class Run:
    config: str
    bench: str
    run: str
    cpu: float
    simulated_us: float
    whole_cpu: float | None = None

    @property
    def per_us(self):
        """CPU seconds per simulated microsecond of the whole-circuit runs, or of the deck's transient."""
        if self.simulated_us <= 0:
            return None
        return (self.whole_cpu if self.whole_cpu is not None else self.cpu) / self.simulated_us


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise CostError(f"{where}: {text} is not a number") from error
    if value != value or value < 0:
        raise CostError(f"{where}: {text} is not a time")
    return value


def printed(log, name, where):
    found = [value for key, value in PRINTED.findall(log) if key.lower() == name]
    if len(found) != 1:
        raise CostError(f"{where} prints {name} {len(found)} times, expected once")
    return number(found[0], where)


def deck_run(folder):
    """Analysis seconds (elapsed, so at least the CPU time) and simulated microseconds of one deck run."""
    log = (folder / "run.log").read_text()
    deck = (folder / "run.sp").read_text()
    times = ANALYSIS.findall(log)
    if not times:
        raise CostError(f"{folder / 'run.log'} has no analysis time line")
    cpu = sum(number(text, folder / "run.log") for text in times)
    simulated = printed(log, "simulated_us", folder / "run.log") if TRANSIENT.search(deck) else 0.0
    return cpu, simulated, None


def command_run(folder):
    """CPU seconds, whole-circuit simulated microseconds and those runs' CPU seconds of one command run."""
    log = (folder / "command.log").read_text()
    cpu, simulated, whole, fallback = (printed(log, name, folder / "command.log") for name in COMMAND)
    return cpu, simulated, whole + fallback


def runs(root, config):
    """Every bench run under a signoff run folder (spec/BENCH/RUN), faults' own runs included."""
    found = []
    spec = root / "spec"
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []:
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            if (folder / "command.log").exists():
                cpu, simulated, whole = command_run(folder)
            elif (folder / "run.log").exists():
                cpu, simulated, whole = deck_run(folder)
            else:
                raise CostError(f"{folder} holds neither run.log nor command.log")
            found.append(Run(config, bench.name, folder.name, cpu, simulated, whole))
    faults = root / "faults"
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else []:
        if (fault / "run" / "report.json").exists():
            found += runs(fault / "run", f"{config} fault {fault.name}")
    return found


def check_seconds(root):
    """Wall seconds of each check of a signoff run, from its report.json."""
    path = root / "report.json"
    if not path.exists():
        raise CostError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        return {name: number(str(check["seconds"]), path) for name, check in report["checks"].items()}
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise CostError(f"{path} is not a signoff report: {error}") from error


def dearest(found):
    """The run with the most CPU seconds per simulated microsecond."""
    timed = [run for run in found if run.per_us is not None]
    if not timed:
        raise CostError("no run has simulated time")
    return max(timed, key=lambda run: run.per_us)


def report(roots, title, command, wall):
    found, checks = [], []
    for root in roots:
        root = Path(root)
        seconds = check_seconds(root)
        checks.append([root.name] + [f"{seconds.get(name, 0.0):.0f}" for name in ("spec", "lvs", "faults")]
                      + [f"{sum(seconds.values()):.0f}"])
        found += runs(root, root.name)
    if not found:
        raise CostError("no bench run was found")
    rows = [[run.config, run.bench, run.run, f"{run.cpu:.1f}", f"{run.simulated_us:g}",
             f"{run.per_us:.2f}" if run.per_us is not None else ""] for run in found]
    benches = {}
    for run in found:
        benches.setdefault((run.config, run.bench), []).append(run)
    totals = [[config, bench, str(len(items)), f"{sum(run.cpu for run in items):.0f}",
               f"{sum(run.simulated_us for run in items):g}"] for (config, bench), items in benches.items()]
    worst = dearest(found)
    text = [title, "=" * len(title), "",
            " ".join(filter(None, [f"Generated by benches/run_cost.py from the logs under build/signoff of "
                                  f"``{command}``.", wall])), "",
            f"CPU in all bench runs and faults: {sum(run.cpu for run in found):.0f} s in {len(found)} runs. "
            f"Dearest per simulated microsecond: {worst.config} {worst.bench} {worst.run}, "
            f"{worst.per_us:.2f} s/us. A command bench's seconds are CPU time from rusage; a deck's are ngspice's "
            f"analysis time, which is elapsed time and so at least its CPU time.", "",
            "Wall seconds of signoff's checks", "", table(["Config", "spec", "lvs", "faults", "All checks"], checks),
            "", "CPU seconds by bench", "", table(["Config", "Bench", "Runs", "CPU s", "Simulated us"], totals),
            "", "Every run", "",
            table(["Config", "Bench", "Run", "CPU s", "Simulated us", "CPU s per us"], rows), ""]
    return "\n".join(text)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--title", default="Run cost")
    parser.add_argument("--command", default="make test")
    parser.add_argument("--wall", default="")
    parser.add_argument("roots", nargs="+")
    arguments = parser.parse_args(argv[1:])
    try:
        sys.stdout.write(report(arguments.roots, arguments.title, arguments.command, arguments.wall))
    except (CostError, OSError) as error:
        sys.exit(f"run_cost.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
