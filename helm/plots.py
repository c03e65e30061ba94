"""The datasheet's typical curves as small PNG files, each drawn from one run's own output files.

    python3 -m helm.plots doc/plots [--only transfer dnl_inl zero_hist settle iout_vout] [--model-curves ...]

Every input is an argument with the default below. A plot whose input is missing or unreadable is
not drawn: the script names the file, goes on with the others, and exits 1.
"""

import argparse
import csv
import io
import re
import sys
from pathlib import Path

import numpy as np

from helm import measure

SPEC = Path("build/signoff/helm_current/spec")
DEFAULTS = {
    "model_curves": SPEC / "model/tt/model_curves.csv",
    "linearity": SPEC / "linearity",
    "zero": Path("build/signoff/helm_current.sim.zero/spec/zero"),
    "settle": SPEC / "settle",
    "compliance": Path("build/signoff/helm_current.sim.compliance/spec/compliance/tt"),
}
LSB = {"low": 1e-6, "high": 5e-6}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COMPLIANCE_CODES = (0, 64, 127)
# the zero histogram takes the large zero run when it holds this many samples, else the linearity run's
ZERO_RUN_SAMPLES = 300
SIZE = (6, 4)
DPI = 100


# readers

def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return path


def read_model_curves(path):
    """{range: (codes, transistor_a, model_a)} from the model bench's curves file, codes 0 to 127.

    Lines that start with '#' are comments.
    """
    path = need_file(path)
    with path.open(newline="") as handle:
        numbered = [(number, line) for number, line in enumerate(handle, start=1) if not line.startswith("#")]
    rows = [(number, row) for (number, _), row in zip(numbered, csv.reader(line for _, line in numbered))]
    header = ["range", "code", "transistor_a", "model_a"]
    if not rows or [word.strip() for word in rows[0][1]] != header:
        raise ValueError(f"{path}: the header is not {','.join(header)}")
    found = {name: {} for name in LSB}
    for number, row in rows[1:]:
        if len(row) != 4:
            raise ValueError(f"{path}: line {number} has {len(row)} fields, expected 4")
        name = row[0].strip()
        if name not in found:
            raise ValueError(f"{path}: line {number}: range {name!r} is neither low nor high")
        try:
            code, transistor, model = int(row[1]), float(row[2]), float(row[3])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not a code and two currents: {','.join(row)!r}") from None
        if not (np.isfinite(transistor) and np.isfinite(model)):
            raise ValueError(f"{path}: line {number} holds a value that is not finite")
        if code in found[name]:
            raise ValueError(f"{path}: line {number}: code {code} of the {name} range twice")
        found[name][code] = (transistor, model)
    curves = {}
    for name, points in found.items():
        if sorted(points) != list(range(measure.CODES)):
            raise ValueError(f"{path}: the {name} range holds {len(points)} codes, not 0 to {measure.CODES - 1}")
        codes = np.arange(measure.CODES)
        curves[name] = (codes, np.array([points[c][0] for c in codes]), np.array([points[c][1] for c in codes]))
    return curves


def sample_folders(folder, corner="tt"):
    """The mismatch samples' run folders CORNER_sample_N under folder, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such folder")
    found = []
    for path in folder.iterdir():
        match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
        if match and path.is_dir():
            found.append((int(match.group(1)), path))
    if not found:
        raise ValueError(f"{folder}: no {corner}_sample_N folders")
    return [path for _, path in sorted(found)]


def read_linearity(folder):
    """{range: [128-code current of each sample]} from a linearity run's sample folders."""
    samples = sample_folders(folder)
    return {name: [measure.read_sweep(sample / f"linearity_{name}.txt") for sample in samples] for name in LSB}


def read_figures(path, names):
    """Figures printed as 'name = number' in a run's log; each must stand there once."""
    path = need_file(path)
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{path}: {match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def read_zero(zero_folder, linearity_folder, least=ZERO_RUN_SAMPLES):
    """(folder, {range: zero-code output in LSB of each sample}): the zero run if it is complete, else
    the code-64 points of the linearity run's samples."""
    names = [f"zero_{name}_lsb" for name in LSB]
    if Path(zero_folder).is_dir():
        samples = sample_folders(zero_folder)
        if len(samples) >= least:
            logs = [read_figures(sample / "run.log", names) for sample in samples]
            return Path(zero_folder), {name: np.array([log[f"zero_{name}_lsb"] for log in logs]) for name in LSB}
        print(f"plots: zero_hist: {zero_folder} holds {len(samples)} samples, fewer than {least};"
              f" the linearity run's samples stand in", file=sys.stderr)
    else:
        print(f"plots: zero_hist: no zero run in {zero_folder}; the linearity run's samples stand in", file=sys.stderr)
    sweeps = read_linearity(linearity_folder)
    return Path(linearity_folder), {name: np.array([measure.zero_offset(current, LSB[name]) for current in currents])
                                    for name, currents in sweeps.items()}


def read_settle(folder):
    """{corner: (time, current, steps)} of the settle run; steps rows are edge, final, window end."""
    found = {}
    for corner in CORNERS:
        wave = measure.read_table(Path(folder) / corner / "settle_wave.txt", 2)
        steps = measure.read_table(Path(folder) / corner / "settle_steps.txt", 3)
        if len(steps) != 2:
            raise ValueError(f"{Path(folder) / corner / 'settle_steps.txt'}: {len(steps)} steps, expected 2")
        found[corner] = (wave[:, 0], wave[:, 1], steps)
    return found


def read_compliance(folder):
    """(vmid, {(range, code): (v(iout), current)}) of one compliance run folder."""
    levels = measure.read_table(Path(folder) / "compliance_levels.txt", 2)
    curves = {}
    for name in LSB:
        for code in COMPLIANCE_CODES:
            table = measure.read_table(Path(folder) / f"compliance_out_{name}_c{code}.txt", 3)
            curves[(name, code)] = (table[:, 1], table[:, 2])
    return float(levels[0, 1]), curves


# drawing

def figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def save(fig, path, source):
    import matplotlib.pyplot as pyplot
    fig.text(0.01, 0.005, f"from {source}", fontsize=6, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    # a palette of 128 colours keeps a plot of many curves small
    from PIL import Image
    image = io.BytesIO()
    fig.savefig(image, format="png", dpi=DPI)
    pyplot.close(fig)
    image.seek(0)
    Image.open(image).convert("RGB").quantize(colors=128).save(path, optimize=True)
    return [path]


def plot_transfer(out, model_curves):
    curves = read_model_curves(model_curves)
    written = []
    for name, (codes, transistor, model) in curves.items():
        fig, axis = figure()
        axis.plot(codes, transistor * 1e6, color="C0", lw=1.2, label="transistors")
        axis.plot(codes, model * 1e6, color="C1", lw=0.8, ls="--", label="Verilog-A model")
        axis.set_xlabel("code")
        axis.set_ylabel("current into iout (uA)")
        axis.set_xlim(0, 127)
        error = axis.twinx()
        error.plot(codes, (model - transistor) / LSB[name], color="C3", lw=0.8, label="model - transistors")
        error.set_ylabel("model - transistors (LSB)", color="C3")
        error.grid(False)
        lines = axis.get_legend_handles_labels()[0] + error.get_legend_handles_labels()[0]
        axis.legend(lines, [line.get_label() for line in lines], loc="upper left")
        axis.set_title(f"Output current against code, {name} range (LSB {LSB[name] * 1e6:g} uA), tt")
        written += save(fig, out / f"transfer_{name}.png", Path(model_curves).parent)
    return written


def plot_dnl_inl(out, linearity):
    sweeps = read_linearity(linearity)
    fig, axes = figure(2, 2, sharex=True)
    for column, name in enumerate(LSB):
        # every sample in one colour, the one with the worst INL drawn over them
        worst = max(sweeps[name], key=lambda current: measure.worst(measure.inl(current)))
        for current, colour, width in [(current, "C0", 0.4) for current in sweeps[name]] + [(worst, "C3", 0.8)]:
            axes[0, column].plot(np.arange(measure.CODES - 1), measure.dnl(current), color=colour, lw=width)
            axes[1, column].plot(np.arange(measure.CODES), measure.inl(current), color=colour, lw=width)
        axes[0, column].set_title(f"{name} range")
        axes[0, column].set_ylabel("DNL (LSB)")
        axes[1, column].set_ylabel("endpoint INL (LSB)")
        axes[1, column].set_xlabel("code")
        axes[1, column].set_xlim(0, 127)
    fig.suptitle(f"DNL and endpoint INL, {len(sweeps['low'])} mismatch samples, tt (red: the worst INL)")
    return save(fig, out / "dnl_inl.png", linearity)


def plot_zero_hist(out, zero, linearity):
    source, offsets = read_zero(zero, linearity)
    fig, axes = figure(1, 2, sharey=True)
    for axis, (name, values) in zip(axes, offsets.items()):
        mean, sigma = values.mean(), values.std(ddof=1)
        axis.hist(values, bins=max(8, int(np.sqrt(len(values)))), color="C0", alpha=0.8)
        axis.set_title(f"{name} range: mean {mean:+.3f}, sigma {sigma:.3f}")
        axis.set_xlabel(f"output at code 64 (LSB of {LSB[name] * 1e6:g} uA)")
        for edge in (mean - 3 * sigma, mean + 3 * sigma):
            axis.axvline(edge, color="C3", lw=0.8, ls="--")
    axes[0].set_ylabel("samples")
    fig.suptitle(f"Output at code 64, {len(offsets['low'])} mismatch samples, tt (dashed: mean -/+ 3 sigma)")
    return save(fig, out / "zero_hist.png", source)


def plot_settle(out, settle):
    runs = read_settle(settle)
    fig, axes = figure(2, 2, sharex=True)
    for corner, (time, current, steps) in runs.items():
        for column, (edge, final, window_end) in enumerate(steps):
            shown = (time >= edge - 50e-9) & (time <= min(window_end, edge + 800e-9))
            since = (time[shown] - edge) * 1e9
            axes[0, column].plot(since, current[shown] * 1e6, lw=0.8, label=corner)
            axes[1, column].plot(since, (current[shown] - final) / LSB["high"], lw=0.8, label=corner)
    for column, title in enumerate(("code 0 -> 127", "code 127 -> 0")):
        axes[0, column].set_title(title)
        for bound in (-0.5, 0.5):
            axes[1, column].axhline(bound, color="0.4", lw=0.6, ls="--")
        axes[1, column].set_ylim(-4, 4)
        axes[1, column].set_xlabel("time from the code edge (ns)")
    axes[0, 0].set_ylabel("current into iout (uA)")
    axes[1, 0].set_ylabel("from the final value (LSB)")
    axes[0, 1].legend(loc="upper right")
    fig.suptitle("Settling of the output current, high range, four corners (dashed: 0.5 LSB)")
    return save(fig, out / "settle.png", settle)


def plot_iout_vout(out, compliance):
    vmid, curves = read_compliance(compliance)
    fig, axes = figure(1, 2, sharey=True)
    for axis, name in zip(axes, LSB):
        for code in COMPLIANCE_CODES:
            vout, current = curves[(name, code)]
            level = measure.value_at(vout, current, vmid)
            axis.plot(vout, (current - level) / LSB[name], lw=0.9, label=f"code {code} ({level * 1e6:+.1f} uA)")
        for bound in (-0.5, 0.5):
            axis.axhline(bound, color="0.4", lw=0.6, ls="--")
        axis.axvline(vmid, color="0.6", lw=0.6)
        axis.set_title(f"{name} range")
        axis.set_xlabel("output voltage v(iout) (V)")
        axis.legend(loc="lower center")
    axes[0].set_ylabel("current into iout, change (LSB)")
    axes[0].set_ylim(-2, 2)
    fig.suptitle(f"Output current against output voltage, tt: change from its value at {vmid:g} V (dashed: 0.5 LSB)")
    return save(fig, out / "iout_vout.png", compliance)


PLOTS = ("transfer", "dnl_inl", "zero_hist", "settle", "iout_vout")


def main(arguments):
    parser = argparse.ArgumentParser(prog="helm.plots", description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path, help="folder of the PNG files")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--model-curves", type=Path, default=DEFAULTS["model_curves"],
                        help="the model bench's curves file (range,code,transistor_a,model_a)")
    parser.add_argument("--linearity", type=Path, default=DEFAULTS["linearity"],
                        help="the linearity run's folder of tt_sample_N folders")
    parser.add_argument("--zero", type=Path, default=DEFAULTS["zero"],
                        help=f"the zero run's folder of tt_sample_N folders ({ZERO_RUN_SAMPLES} samples)")
    parser.add_argument("--settle", type=Path, default=DEFAULTS["settle"], help="the settle run's folder of corners")
    parser.add_argument("--compliance", type=Path, default=DEFAULTS["compliance"],
                        help="the compliance run's folder at tt")
    options = parser.parse_args(arguments)
    options.out.mkdir(parents=True, exist_ok=True)
    draw = {
        "transfer": lambda: plot_transfer(options.out, options.model_curves),
        "dnl_inl": lambda: plot_dnl_inl(options.out, options.linearity),
        "zero_hist": lambda: plot_zero_hist(options.out, options.zero, options.linearity),
        "settle": lambda: plot_settle(options.out, options.settle),
        "iout_vout": lambda: plot_iout_vout(options.out, options.compliance),
    }
    failed = []
    for name in options.only:
        try:
            for path in draw[name]():
                print(f"plots: {path} ({path.stat().st_size // 1024} kB)")
        except ValueError as error:
            print(f"plots: {name}: not drawn: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} of {len(options.only)} not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
