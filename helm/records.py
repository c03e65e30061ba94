"""Statistics of a mismatch run over many samples, for the records of make mismatch300.

    python3 -m helm.records RUN_FOLDER [RUN_FOLDER ...]

Each RUN_FOLDER holds one folder a sample, tt_sample_N, as `signoff sim --samples N` leaves them.
A sample's figures are the "name = value" lines of its post.log, or of its run.log where the bench
has no post script. For every figure the record prints the number of samples, the mean, the sample
standard deviation, abs(mean) + 3 sigma, the least and greatest value and their samples. A sample
that gave no figures is listed as failed, with its folder; it is never left out silently.
"""

import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SAMPLE = re.compile(r"tt_sample_(\d+)")


def sample_figures(folder):
    """{figure: value} of one sample folder, or None if it gave no figures."""
    folder = Path(folder)
    for name in ("post.log", "command.log", "run.log"):
        path = folder / name
        if not path.is_file():
            continue
        found = {}
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path}: unreadable figure line {line.strip()!r}") from None
        if name in ("post.log", "command.log"):
            return found or None
        return {key: value for key, value in found.items() if key.endswith("_lsb")} or None
    return None


def collect(run_folder):
    """({figure: {sample: value}}, [failed sample folders]) of one run folder."""
    run_folder = Path(run_folder)
    if not run_folder.is_dir():
        raise ValueError(f"{run_folder}: no such folder")
    samples = sorted((int(SAMPLE.fullmatch(path.name).group(1)), path)
                     for path in run_folder.iterdir() if SAMPLE.fullmatch(path.name) and path.is_dir())
    if not samples:
        raise ValueError(f"{run_folder}: no tt_sample_N folders")
    figures, failed = {}, []
    for number, path in samples:
        found = sample_figures(path)
        if found is None:
            failed.append(path)
            continue
        for name, value in found.items():
            figures.setdefault(name, {})[number] = value
    return figures, failed


def summary(values):
    """Mean, sample sigma, abs(mean) + 3 sigma, and the least and greatest value with their samples."""
    if len(values) < 2:
        raise ValueError(f"need two samples or more for a sigma, got {len(values)}")
    numbers = list(values.values())
    mean = statistics.mean(numbers)
    sigma = statistics.stdev(numbers)
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return {"samples": len(numbers), "mean": mean, "sigma": sigma, "bound": abs(mean) + 3 * sigma,
            "least": (values[least], least), "greatest": (values[greatest], greatest)}


def main(argv):
    if not argv:
        print("usage: python3 -m helm.records RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    try:
        for run_folder in argv:
            figures, failed = collect(run_folder)
            print(f"{run_folder}:")
            for path in failed:
                print(f"  failed: {path.name} gave no figures (see {path})")
            for name, values in figures.items():
                found = summary(values)
                print(f"  {name}: {found['samples']} samples, mean {found['mean']:.4f}, "
                      f"sigma {found['sigma']:.4f}, abs(mean) + 3 sigma {found['bound']:.4f}, "
                      f"least {found['least'][0]:.4f} (sample {found['least'][1]}), "
                      f"greatest {found['greatest'][0]:.4f} (sample {found['greatest'][1]})")
    except ValueError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
