"""Figures and row verdicts read back from signoff's runs, for the records that CI does not make."""
import math
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
RUN = re.compile(r"^(\S+) (\S+): (.*)$")


class RecordError(ValueError):
    pass


def sample_figures(folder, names):
    """Each sample's printed figures from run.log in folder/*_sample_N, in sample order."""
    folder = Path(folder)
    runs = sorted(folder.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise RecordError(f"no sample runs in {folder}")
    samples = []
    for run in runs:
        log = run / "run.log"
        if not log.exists():
            raise RecordError(f"{log} is missing")
        values = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) in names:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise RecordError(f"{log}: {match.group(1)} is not a number") from error
        missing = [name for name in names if name not in values]
        if missing:
            raise RecordError(f"{log} prints no {missing[0]}")
        samples.append(values)
    return samples


def statistics(values):
    """Mean, sample sigma, least and greatest of at least two finite values."""
    if len(values) < 2:
        raise RecordError("statistics need two or more samples")
    if not all(math.isfinite(value) for value in values):
        raise RecordError("a sample is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values)}


def row_verdicts(text):
    """(row, status, rest of line) for each verdict line that signoff sim printed."""
    verdicts = [match.groups() for match in map(ROW.match, text.splitlines()) if match]
    if not verdicts:
        raise RecordError("the log holds no row verdict")
    return verdicts


def figure_items(items, where):
    """{name: value} from 'name=value' items; where names their line in the message."""
    figures = {}
    for item in items:
        name, equals, value = item.partition("=")
        try:
            if not equals:
                raise ValueError(item)
            figures[name] = float(value)
        except ValueError as error:
            raise RecordError(f"{where}: '{item}' is not a figure") from error
    return figures


def run_figures(text, bench):
    """{corner: {figure: value}} from the lines that signoff sim printed for bench."""
    runs = {}
    for line in text.splitlines():
        match = RUN.match(line)
        if not match or match.group(1) != bench:
            continue
        runs[match.group(2)] = figure_items(match.group(3).split(", "), f"{bench} {match.group(2)}")
    if not runs:
        raise RecordError(f"the log holds no figures of {bench}")
    return runs
