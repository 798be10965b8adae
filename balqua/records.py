"""Long records with the pixel model in Icarus: python3 -m balqua.records {count-rate,reset-window}."""

import argparse
import csv
import json
import math
import shutil
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent.parent / "records" / "count_rate_tb.sv"
RATES = np.logspace(3, math.log10(5e8), 12)
PHOTONS = 2000
SEED_BASE = 4100
CODES = (0, 3, 7)
RESET_CODE = 3

FIXED = ("V_BD", "R_SP", "C_SP", "C_AS", "C_KS", "I_TH", "C_WA", "C_WK")
FITTED = ("C_AQC", "C_KSW", "R_KQ", "R_Q", "I_RS", "R_RS", "V_TH", "T_LOOP",
          *(f"T_HO{code}" for code in range(8)), "T_RS", "T_LS", "W_MONO", "R_SW", "T_CLR")

RESULT_INTEGERS = ("code", "photons", "merged", "shortened", "detections", "model_detections", "unattributed",
                   "unread", "normal_detections", "reset_detections")
RESULT_REALS = ("span_s", "simulated_s", "shortened_anode_v", "shortened_cathode_v", "dead_time_s", "lone_charge_c",
                "normal_charge_mean_c", "normal_charge_max_c", "reset_charge_mean_c", "reset_charge_max_c")

COUNT_RATE_COLUMNS = ("code", "rate_cps", "seed", "photons", "input_cps", "output_cps", "dead_time_ns",
                      "formula_cps", "deviation_pct", "shortened", "shortened_anode_mv")
RESET_COLUMNS = ("rate_cps", "seed", "photons", "input_cps", "detections", "reset_detections", "reset_fraction",
                 "reset_charge_mean_fc", "reset_charge_max_fc", "normal_charge_mean_fc", "shortened",
                 "shortened_anode_mv")


class RecordError(RuntimeError):
    """A record could not run or its input could not be read."""


def poisson_arrivals(rate, count, seed):
    """Arrival times in seconds of count photons at a mean rate, from a fixed seed."""
    if rate <= 0 or count < 1:
        raise ValueError("rate and count must be positive")
    generator = np.random.default_rng(seed)
    return np.cumsum(generator.exponential(1.0 / rate, count))


def non_paralysable(rate, dead_time):
    """Output rate of a counter that is dead for a fixed time after each count."""
    return rate / (1.0 + rate * dead_time)


def write_arrivals(path, times):
    # ns with fs resolution, as the bench runs in 1 ns units at 1 fs precision
    Path(path).write_text("".join(f"{time * 1e9:.6f}\n" for time in times))


def read_result(path):
    """The bench's result file as a dict; fails on an error line, a garbled line or a missing figure."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no result file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name, equals, value = (part.strip() for part in line.partition("="))
        if name == "error":
            raise RecordError(f"{path}: the bench stopped: {value}")
        if not equals or name not in RESULT_INTEGERS + RESULT_REALS:
            raise RecordError(f"{path}:{number}: unexpected line {line!r}")
        if name in figures:
            raise RecordError(f"{path}:{number}: {name} given twice")
        try:
            figures[name] = int(value) if name in RESULT_INTEGERS else float(value)
        except ValueError:
            raise RecordError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise RecordError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in RESULT_INTEGERS + RESULT_REALS if name not in figures]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return figures


def _read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != columns:
        raise RecordError(f"{path}: the header is not {','.join(columns)}")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise RecordError(f"{path}:{number}: {len(row)} fields, expected {len(columns)}")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise RecordError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a field is not finite")
        table.append(dict(zip(columns, values)))
    if not table:
        raise RecordError(f"{path}: no rows")
    return table


def read_count_rate(path):
    """Rows of count_rate.csv as dicts of floats; fails on a missing, empty or garbled file."""
    return _read_csv(path, COUNT_RATE_COLUMNS)


def _write_csv(path, columns, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[name]:.6g}" if isinstance(row[name], float) else row[name] for name in columns])


def load_params(path, corner="tt"):
    """The model parameters of one corner from the fit's params.json."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    if isinstance(data, dict) and isinstance(data.get("corners"), dict):
        data = data["corners"]
    if isinstance(data, dict) and isinstance(data.get(corner), dict):
        data = data[corner]
    if not isinstance(data, dict):
        raise RecordError(f"{path}: no parameters for {corner}")
    if data.get("corner", corner) != corner:
        raise RecordError(f"{path}: the parameters are for {data['corner']}, not {corner}")

    # metadata (text, lists) is skipped, an unknown number is an error
    known = set(FIXED + FITTED)
    params = {}
    for name, value in data.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            continue
        if name not in known:
            raise RecordError(f"{path}: {name} is not a parameter of the model")
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is not finite")
        params[name] = float(value)
    missing = [name for name in FITTED if name not in params]
    if missing:
        raise RecordError(f"{path}: {corner} lacks {', '.join(missing)}")
    return params


def compile_bench(model, folder, params=None, name="count_rate"):
    """Compile the record bench around the model into NAME_tb.vvp; returns the image."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RecordError(f"{tool} is not installed (Icarus Verilog)")
    model = Path(model)
    if not model.is_file():
        raise RecordError(f"the model {model} is missing")
    if not BENCH.is_file():
        raise RecordError(f"the bench {BENCH} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "count_rate_tb"]
    if params:
        lines = [f"defparam dut.{name} = {value:.9e};\n" for name, value in sorted(params.items())]
        include = folder / f"{name}_params"
        include.mkdir(exist_ok=True)
        (include / "record_params.svh").write_text("".join(lines))
        command += ["-DRECORD_PARAMS", "-I", str(include)]
    command += [str(BENCH), str(model)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise RecordError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def run_point(image, folder, code, rate, seed, count=PHOTONS):
    """One record: count Poisson photons at one rate and code; returns the bench's figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    arrivals = folder / "arrivals.txt"
    result = folder / "result.txt"
    result.unlink(missing_ok=True)
    write_arrivals(arrivals, poisson_arrivals(rate, count, seed))
    done = subprocess.run(["vvp", "-n", str(image), f"+arrivals={arrivals}", f"+code={code}", f"+result={result}"],
                          capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RecordError(f"vvp failed at code {code}, {rate:.3g} cps:\n{done.stdout}{done.stderr}")
    figures = read_result(result)
    if figures["photons"] != count or figures["code"] != code:
        raise RecordError(f"{result}: the bench read {figures['photons']} photons at code {figures['code']}")
    if figures["unattributed"] or figures["unread"]:
        raise RecordError(f"{result}: {figures['unattributed']} detections with no photon to put them down to, "
                          f"{figures['unread']} with no charge read")
    if figures["detections"] != figures["model_detections"]:
        raise RecordError(f"{result}: {figures['detections']} OUT edges against {figures['model_detections']} "
                          f"detections counted by the model")
    if figures["dead_time_s"] <= 0:
        raise RecordError(f"{result}: the lone detection gave no dead time")
    return figures


def _run_all(image, points, jobs):
    # each point is its own vvp run, at most jobs of them at a time
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda point: run_point(image, *point), points))


def count_rate_rows(image, folder, jobs=1):
    points = [(Path(folder) / f"count_rate_code{code}_{index:02d}", code, float(rate), SEED_BASE + index)
              for code in CODES for index, rate in enumerate(RATES)]
    rows = []
    for (_, code, rate, seed), figures in zip(points, _run_all(image, points, jobs)):
        span = figures["span_s"]
        incoming = figures["photons"] / span
        formula = non_paralysable(incoming, figures["dead_time_s"])
        outgoing = figures["detections"] / span
        rows.append({"code": code, "rate_cps": rate, "seed": seed, "photons": figures["photons"],
                     "input_cps": incoming, "output_cps": outgoing, "dead_time_ns": figures["dead_time_s"] * 1e9,
                     "formula_cps": formula, "deviation_pct": (outgoing / formula - 1) * 100,
                     "shortened": figures["shortened"], "shortened_anode_mv": figures["shortened_anode_v"] * 1e3})
    return rows


def reset_window_rows(image, folder, jobs=1):
    points = [(Path(folder) / f"reset_window_{index:02d}", RESET_CODE, float(rate), SEED_BASE + index)
              for index, rate in enumerate(RATES)]
    rows = []
    for (_, _, rate, seed), figures in zip(points, _run_all(image, points, jobs)):
        detections = figures["detections"]
        rows.append({"rate_cps": rate, "seed": seed, "photons": figures["photons"],
                     "input_cps": figures["photons"] / figures["span_s"], "detections": detections,
                     "reset_detections": figures["reset_detections"],
                     "reset_fraction": figures["reset_detections"] / detections,
                     "reset_charge_mean_fc": figures["reset_charge_mean_c"] * 1e15,
                     "reset_charge_max_fc": figures["reset_charge_max_c"] * 1e15,
                     "normal_charge_mean_fc": figures["normal_charge_mean_c"] * 1e15,
                     "shortened": figures["shortened"], "shortened_anode_mv": figures["shortened_anode_v"] * 1e3})
    return rows


def count_rate_figure(rows, path, note):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.67, 4.44), sharex=True,
                                         gridspec_kw={"height_ratios": (2, 1)})
    span = np.array([min(row["input_cps"] for row in rows), max(row["input_cps"] for row in rows)])
    top.plot(span, span, color="0.75", lw=1, label="every photon counted")
    top.plot([], [], "k--", lw=1, label="n / (1 + n tau)")
    for code in CODES:
        picked = [row for row in rows if row["code"] == code]
        incoming = np.array([row["input_cps"] for row in picked])
        line, = top.plot(incoming, [row["output_cps"] for row in picked], "o", ms=4,
                         label=f"code {code}, tau {picked[0]['dead_time_ns']:.2f} ns")
        top.plot(incoming, [row["formula_cps"] for row in picked], "--", color=line.get_color(), lw=1)
        bottom.plot(incoming, [row["deviation_pct"] for row in picked], "o-", ms=3, lw=1, color=line.get_color())
    top.set_xscale("log")
    top.set_yscale("log")
    top.set_ylabel("output rate (counts/s)", fontsize=8)
    top.legend(fontsize=7)
    bottom.axhline(0, color="0.75", lw=1)
    bottom.set_xlabel("photon rate (counts/s)", fontsize=8)
    bottom.set_ylabel("against formula (%)", fontsize=8)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
        axis.grid(True, which="major", color="0.9")
    # the run's note, wrapped so that a long one stays inside the figure
    lines = textwrap.wrap(note, 120) or [""]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6)
    figure.tight_layout(rect=(0, 0.015 + 0.02 * len(lines), 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def _report_shortened(rows):
    print(f"records_shortened_gaps = {sum(row['shortened'] for row in rows)}")
    print(f"records_shortened_anode_mv = {max(row['shortened_anode_mv'] for row in rows):.4g}")


def _report_count_rate(rows):
    print(f"{'code':>4} {'photon rate':>12} {'output':>12} {'formula':>12} {'deviation %':>12}")
    for row in rows:
        print(f"{row['code']:>4} {row['input_cps']:>12.4g} {row['output_cps']:>12.4g} {row['formula_cps']:>12.4g} "
              f"{row['deviation_pct']:>12.2f}")
    for code in CODES:
        picked = [row for row in rows if row["code"] == code]
        worst = max(picked, key=lambda row: abs(row["deviation_pct"]))
        print(f"count_rate_code{code}_dead_time_ns = {picked[0]['dead_time_ns']:.4g}")
        print(f"count_rate_code{code}_deviation_pct = {worst['deviation_pct']:.4g}")
    worst = max(rows, key=lambda row: abs(row["deviation_pct"]))
    print(f"count_rate_deviation_pct = {worst['deviation_pct']:.4g}")
    print(f"count_rate_deviation_at = code {worst['code']} {worst['input_cps']:.4g} cps")
    _report_shortened(rows)


def _report_reset_window(rows):
    print(f"{'photon rate':>12} {'detections':>10} {'in reset':>8} {'fraction':>8} {'mean fC':>8} {'worst fC':>8} "
          f"{'armed fC':>8}")
    for row in rows:
        print(f"{row['input_cps']:>12.4g} {row['detections']:>10} {row['reset_detections']:>8} "
              f"{row['reset_fraction']:>8.4f} {row['reset_charge_mean_fc']:>8.1f} {row['reset_charge_max_fc']:>8.1f} "
              f"{row['normal_charge_mean_fc']:>8.1f}")
    print(f"reset_window_fraction = {max(row['reset_fraction'] for row in rows):.4g}")
    print(f"reset_window_charge_max_fc = {max(row['reset_charge_max_fc'] for row in rows):.4g}")
    _report_shortened(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m balqua.records")
    parser.add_argument("record", choices=("count-rate", "reset-window"))
    parser.add_argument("--model", default="model/balqua_pixel.sv")
    parser.add_argument("--params", help="params.json of the fit; its tt parameters replace the model's defaults")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--figure", help="PNG of the count rate")
    parser.add_argument("--note", default="", help="run named under the figure")
    parser.add_argument("--jobs", type=int, default=1, help="vvp runs at a time")
    args = parser.parse_args(argv)

    try:
        params = load_params(args.params) if args.params else None
        folder = Path(args.out)
        image = compile_bench(args.model, folder, params, args.record.replace("-", "_"))
        source = f"fitted tt parameters from {args.params}" if params else "the model's default parameters"
        print(f"records: {args.model} with {source}, {PHOTONS} photons a point")
        table = folder / ("count_rate.csv" if args.record == "count-rate" else "reset_window.csv")
        table.unlink(missing_ok=True)
        if args.record == "count-rate":
            rows = count_rate_rows(image, folder, args.jobs)
            _write_csv(table, COUNT_RATE_COLUMNS, rows)
            _report_count_rate(rows)
            if args.figure:
                count_rate_figure(read_count_rate(table), args.figure, args.note)
        else:
            rows = reset_window_rows(image, folder, args.jobs)
            _write_csv(table, RESET_COLUMNS, rows)
            _report_reset_window(rows)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
