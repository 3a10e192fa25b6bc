# Long sweeps from the model
import argparse
import sys
from pathlib import Path

import numpy as np

from fossa import model, post
from fossa.measure import MeasureError

CORNERS = ("tt", "ss", "ff")
TARGET_HZ = 10.0
ROOM_C = 27.0
NOMINAL_V = 1.8


def progress(message):
    post.progress("sweeps", message)


def corner_folder(run, corner):
    """The model bench's run folder of a locked corner, at 1.8 V as its row sets."""
    return Path(run) / "spec" / "model" / f"{corner}_vdd_1.8"


def corner_parameters(run):
    found = {}
    for corner in CORNERS:
        path = corner_folder(run, corner) / "model.json"
        found[corner] = model.load(path)
        progress(f"read {path}")
    return found


def printed_figures(path, names):
    """Figures that a bench printed as `name = number` lines into its log."""
    try:
        lines = Path(path).read_text(encoding="ascii", errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: {name.strip()} is not a number: {value!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def bench_figures(run, corner):
    return printed_figures(corner_folder(run, corner) / "command.log", ["error_pct", "model_hz", "timer_hz"])


# mismatch and trim

def sample_frequencies(spread_run):
    """Ramp-time frequency estimates of each mismatch sample of the spread bench."""
    values = [printed_figures(log, ["freq_hz"])["freq_hz"]
              for log in sorted(Path(spread_run).glob("spec/spread/tt_sample_*/post.log"))]
    if len(values) < 200:
        raise MeasureError(f"{spread_run}: {len(values)} samples, at least 200 are needed")
    return np.array(values)


def code_frequencies(params, ramp_time):
    """Frequency at every code of a part whose code 4 ramp takes ramp_time.

    The ramp time scales with the code's Cramp, and the delays are the
    corner's own.
    """
    mid = params.point(params.vdd, params.temp)
    delays = params.delays.tup + params.delays.thi
    return np.array([1.0 / (ramp_time * params.point(params.vdd, params.temp, code).cramp / mid.cramp + delays)
                     for code in model.CODES])


def best_code(frequencies, target=TARGET_HZ):
    errors = frequencies / target - 1.0
    code = int(np.argmin(np.abs(errors)))
    return code, float(errors[code])


def trimmed_samples(params, samples):
    rows = []
    for index, ramp_hz in enumerate(samples, start=1):
        frequencies = code_frequencies(params, 1.0 / ramp_hz)
        code, residual = best_code(frequencies)
        rows.append((index, float(frequencies[model.MID_CODE]), code, float(frequencies[code]), residual))
    return rows


# error split

def trimmed_process(params, corner):
    """Residual against 10 Hz of a part of this process at 1.8 V, 27 C after its best code.

    The code ratios are those of the corner's own trim table.
    """
    table_rows = model.trim_table(params[corner])
    middle = table_rows[model.MID_CODE][1]
    untrimmed = model.frequency(params[corner], model.point_at(params[corner], NOMINAL_V, ROOM_C))
    code, residual = best_code(np.array([untrimmed * value / middle for _, value in table_rows]))
    return untrimmed, code, 100.0 * residual


def error_split(params, samples=None):
    """Frequency error by cause, in %, as (before trim, after trim) text pairs.

    Before trim, each cause moves the typical part at 1.8 V, 27 C, code 4.
    After trim, process and mismatch leave the residual against 10 Hz of the
    best code, while supply, temperature and noise move the trimmed part as
    before.
    """
    tt = params["tt"]
    nominal = model.frequency(tt, model.point_at(tt, NOMINAL_V, ROOM_C))
    split = {}

    before, after = [], []
    for corner in CORNERS:
        untrimmed, code, residual = trimmed_process(params, corner)
        before.append(f"{corner} {100.0 * (untrimmed / nominal - 1.0):+.1f}")
        after.append(f"{corner} {residual:+.1f} (code {code})")
    split["process, tt ss ff at 1.8 V, 27 C"] = (", ".join(before), ", ".join(after))

    supply = [value for _, value in model.supply_sweep(tt, ROOM_C)]
    middle = model.frequency(tt, model.point_at(tt, NOMINAL_V, ROOM_C))
    text = f"{100.0 * (min(supply) / middle - 1.0):+.2f} to {100.0 * (max(supply) / middle - 1.0):+.2f}"
    split["supply, 1.4 to 1.95 V at tt, 27 C"] = (text, text)
    temps = [value for _, value in model.temp_sweep(tt, NOMINAL_V)]
    text = f"{100.0 * (min(temps) / middle - 1.0):+.1f} to {100.0 * (max(temps) / middle - 1.0):+.1f}"
    split["temperature, 0 to 70 C at tt, 1.8 V"] = (text, text)

    if samples is not None:
        trimmed = trimmed_samples(tt, samples)
        untrimmed = np.array([row[1] for row in trimmed])
        residuals = 100.0 * np.array([row[4] for row in trimmed])
        split["mismatch, sigma over mean, largest"] = (
            f"{100.0 * np.std(untrimmed) / np.mean(untrimmed):.2f}, "
            f"{100.0 * np.max(np.abs(untrimmed / np.mean(untrimmed) - 1.0)):.1f}",
            f"{np.std(residuals):.2f}, {np.max(np.abs(residuals)):.2f}")
    text = f"{tt.noise_pct:.3f}"
    split["noise, cycle rms (estimate from .noise)"] = (text, text)
    return nominal, split


# report

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def report(run, spread_run, csv_path):
    params = corner_parameters(run)
    lines = [f"<!-- written by python3 -m fossa.sweeps {run}"
             + (f" --spread {spread_run}" if spread_run else "") + " -->", ""]

    lines += ["### Model against the extracted timer", ""]
    rows = []
    for corner in CORNERS:
        figures = bench_figures(run, corner)
        rows.append([corner, f"{params[corner].temp:g} C", f"{figures['model_hz']:.5g}",
                     f"{figures['timer_hz']:.5g}", f"{figures['error_pct']:.2f}"])
    lines += [table(["corner", "temperature", "model (Hz)", "timer (Hz)", "error (%)"], rows), ""]

    lines += ["### Frequency over supply", "",
              "Each corner at its own temperature, from the model.", ""]
    sweeps = {corner: model.supply_sweep(params[corner]) for corner in CORNERS}
    rows = [[f"{vdd:.2f}"] + [f"{sweeps[c][index][1]:.5g}" for c in CORNERS]
            for index, (vdd, _) in enumerate(sweeps["tt"])]
    lines += [table(["VDD (V)"] + [f"{c}, {params[c].temp:g} C (Hz)" for c in CORNERS], rows), ""]

    lines += ["### Frequency over temperature", "", "Each corner at 1.8 V, from the model.", ""]
    sweeps = {corner: model.temp_sweep(params[corner], NOMINAL_V) for corner in CORNERS}
    rows = [[f"{temp:.0f}"] + [f"{sweeps[c][index][1]:.5g}" for c in CORNERS]
            for index, (temp, _) in enumerate(sweeps["tt"])]
    lines += [table(["temperature (C)"] + [f"{c} (Hz)" for c in CORNERS], rows), ""]

    lines += ["### Trim table", "", "Each corner at 1.8 V and its own temperature, from the model.", ""]
    tables = {corner: model.trim_table(params[corner]) for corner in CORNERS}
    rows = []
    for code in model.CODES:
        row = [str(code)]
        for corner in CORNERS:
            value = tables[corner][code][1]
            step = "" if code == 0 else f" ({100.0 * (tables[corner][code - 1][1] / value - 1.0):.1f} %)"
            row.append(f"{value:.4g}{step}")
        rows.append(row)
    lines += [table(["code"] + [f"{c} (Hz, step)" for c in CORNERS], rows), ""]

    samples = sample_frequencies(spread_run) if spread_run else None
    nominal, split = error_split(params, samples)
    lines += ["### Frequency error by cause", "",
              f"Before trim, against the typical part at 1.8 V, 27 C, code 4 ({nominal:.4g} Hz). "
              "After trim, against 10 Hz with the code nearest it, from the model.", ""]
    rows = [[cause, before, after] for cause, (before, after) in split.items()]
    lines += [table(["cause", "before trim (%)", "after trim (%)"], rows), ""]

    if samples is not None:
        trimmed = trimmed_samples(params["tt"], samples)
        residuals = np.array([row[4] for row in trimmed]) * 100.0
        codes = [row[2] for row in trimmed]
        lines += ["### Mismatch before and after trim", "",
                  f"{len(samples)} mismatch samples at tt, each trimmed to the code nearest "
                  f"{TARGET_HZ:g} Hz.", ""]
        untrimmed = np.array([row[1] for row in trimmed])
        lines += [table(["figure", "before trim", "after trim"], [
            ["mean (Hz)", f"{untrimmed.mean():.4g}", f"{np.mean([row[3] for row in trimmed]):.4g}"],
            ["sigma over mean (%)", f"{100 * untrimmed.std() / untrimmed.mean():.2f}",
             f"{np.std([row[3] for row in trimmed]) / np.mean([row[3] for row in trimmed]) * 100:.2f}"],
            ["largest error against 10 Hz (%)", f"{100 * np.max(np.abs(untrimmed / TARGET_HZ - 1)):.1f}",
             f"{np.max(np.abs(residuals)):.2f}"],
            ["samples within 5 % of 10 Hz", f"{np.sum(np.abs(untrimmed / TARGET_HZ - 1) <= 0.05)}",
             f"{np.sum(np.abs(residuals) <= 5.0)}"]]), ""]
        rows = []
        for code in model.CODES:
            chosen = residuals[[index for index, value in enumerate(codes) if value == code]]
            if len(chosen):
                rows.append([str(code), str(len(chosen)), f"{chosen.min():+.2f}", f"{chosen.max():+.2f}"])
        lines += [table(["code", "samples", "least residual (%)", "greatest residual (%)"], rows), ""]
        with open(csv_path, "w", encoding="ascii") as handle:
            handle.write(f"# written by python3 -m fossa.sweeps from {spread_run}\n")
            handle.write("sample,code4_hz,code,trimmed_hz,residual_pct\n")
            for index, untrim, code, trim, residual in trimmed:
                handle.write(f"{index},{untrim:.5g},{code},{trim:.5g},{100 * residual:.3f}\n")
        progress(f"wrote {csv_path}")
    return "\n".join(lines) + "\n", params


def plot(params, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (supply_axis, temp_axis) = pyplot.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    for corner in CORNERS:
        values = model.supply_sweep(params[corner])
        supply_axis.semilogy(*zip(*values), marker=".", label=f"{corner}, {params[corner].temp:g} C")
        values = model.temp_sweep(params[corner], NOMINAL_V)
        temp_axis.semilogy(*zip(*values), marker=".", label=f"{corner}, 1.8 V")
    supply_axis.set_xlabel("VDD (V)")
    temp_axis.set_xlabel("temperature (C)")
    supply_axis.set_ylabel("frequency (Hz)")
    for axis in (supply_axis, temp_axis):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("fossa-tick frequency, model, code 4", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    progress(f"wrote {path}")


def extracted_trim(trim_run, corner):
    log = Path(trim_run) / "spec" / "trim" / corner / "post.log"
    names = [f"freq_code{code}_hz" for code in model.CODES]
    figures = printed_figures(log, names)
    return [figures[name] for name in names]


def plot_trim(params, trim_run, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(4.5, 3.0), dpi=100)
    for corner in CORNERS:
        table_rows = model.trim_table(params[corner])
        middle = table_rows[model.MID_CODE][1]
        line, = axis.plot([code for code, _ in table_rows], [value / middle for _, value in table_rows],
                          marker=".", label=f"{corner}, model")
        if trim_run:
            values = extracted_trim(trim_run, corner)
            axis.plot(list(model.CODES), [value / values[model.MID_CODE] for value in values], "x",
                      color=line.get_color(), label=f"{corner}, extracted")
    axis.set_xlabel("trim code")
    axis.set_ylabel("frequency / frequency at code 4")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.suptitle("fossa-tick trim table, 1.8 V (model), corner VDD (extracted)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    progress(f"wrote {path}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m fossa.sweeps")
    parser.add_argument("run", help="signoff sim output folder of the model bench at tt, ss and ff")
    parser.add_argument("--spread", help="signoff sim output folder of 200 or more spread samples")
    parser.add_argument("--markdown", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--csv", default="doc/trim_samples.csv")
    parser.add_argument("--trim-plot", required=True)
    parser.add_argument("--extracted-trim", help="signoff sim output folder of the trim bench at tt, ss and ff")
    options = parser.parse_args(arguments)
    try:
        text, params = report(options.run, options.spread, options.csv)
    except (MeasureError, model.ModelError) as error:
        progress(f"error: {error}")
        return 1
    Path(options.markdown).write_text(text, encoding="ascii")
    progress(f"wrote {options.markdown}")
    plot(params, options.plot)
    try:
        plot_trim(params, options.extracted_trim, options.trim_plot)
    except MeasureError as error:
        progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
