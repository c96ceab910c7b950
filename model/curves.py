# ----------------------------------------------------------------------------
# curves.py : PRBS15 bathtub and sensitivity of the lane model
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_bench as bench
from model_bench import BenchError, fit, run_model

sys.path.insert(0, str(bench.ROOT / "measure"))
import stat_eye                                             # noqa: E402
from prbs_source import PRBS15_LENGTH, prbs15               # noqa: E402

CONFIG        = "signoff/margin_receiver.toml"
CORNERS       = ("tt", "ss_hot", "ss_cold", "ff_cold")
WORK          = bench.ROOT / "build" / "curves"
JOBS          = 6
UNIT          = 1 / bench.BIT_RATE
SWING         = 20e-6
RESPONSIVITY  = 1.0                     # A/W, so that 1 mA of swing is 0 dBm OMA
OFFSET_SEED   = 1
PERIODS       = 2                       # the second period is measured, the loop settled by then
COUNT_PERIODS = 4
TAIL          = 64                      # bits after the measured period, for late samples
SHIFTS        = np.arange(-62, 63) * 1e-12
COUNT_SHIFTS  = np.arange(-60, 61, 15) * 1e-12
SWINGS        = np.array([4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60, 80, 100]) * 1e-6


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def signoff_sim(bench_name, out, corner=None, samples=None):
    command = ["signoff", "sim", CONFIG, bench_name, "--out", str(out), "-j", str(JOBS)]
    if corner:
        command += ["--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=bench.ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode > 1:
        raise BenchError(f"signoff sim {bench_name} failed: {done.stderr.strip()[-400:]}")
    return out / "spec" / bench_name


def corner_parameters(folder):
    """Fitted parameters of each corner from the model_fit runs."""
    parameters = {}
    for corner in CORNERS:
        path = folder / corner / "model_params.txt"
        if not path.is_file():
            raise BenchError(f"{path} is missing, the model_fit run at {corner} failed")
        parameters[corner] = read_parameters(path)
    return parameters


def read_parameters(path):
    entries = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path}, line {number}: not 'name = value'")
        text = match.group(2)
        entries[match.group(1)] = int(text) if re.fullmatch(r"-?\d+", text) else float(text)
    return entries


def slicer_offsets(out):
    """Mean and sigma of the slicer offset over each corner's mismatch samples.

    A mismatch run without --corner covers only the corners of the row that
    asks for samples, which for the slicer offset is tt alone, so each corner
    runs on its own, into its own folder.
    """
    statistics = {}
    for corner in CORNERS:
        folder = signoff_sim("slicer_offset", out / corner, corner=corner, samples=20)
        values = []
        for log in sorted(folder.glob(f"{corner}_sample_*/run.log")):
            found = re.findall(r"^\s*offset_mv\s*=\s*(\S+)", log.read_text(), flags=re.MULTILINE)
            if not found:
                raise BenchError(f"{log}: no offset printed")
            values.append(float(found[-1]) * 1e-3)
        statistics[corner] = (float(np.mean(values)) if values else np.nan, fit.offset_sigma(values))
    return statistics


def drawn_offsets(mean, sigma):
    """Offsets of the four slicers, drawn once from a fixed seed."""
    return mean + sigma * np.random.default_rng(OFFSET_SEED).standard_normal(4)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def prbs15_run(parameters, folder, name, swing=SWING, shift=0.0, noise=False, offsets=None,
               periods=PERIODS, wave=True):
    settings = dict(parameters, prbs_order=15, bits=periods * PRBS15_LENGTH + TAIL, swing_app=swing,
                    sample_time=parameters["sample_time"] + shift)
    if not noise:
        settings["noise_density"] = 0.0
    for k in range(4):
        settings[f"offset_{k}"] = 0.0 if offsets is None else float(offsets[k])
    return run_model(folder, settings, name, wave=wave)


def measured_bits(parameters, periods=PERIODS):
    """Instants and bits of the last period.

    Bit n occupies ((n + 1) UI, (n + 2) UI] and the model samples it at
    sample_time + n UI, the peak of its pulse response.
    """
    first = (periods - 1) * PRBS15_LENGTH
    index = first + np.arange(PRBS15_LENGTH)
    return parameters["sample_time"] + index * UNIT, prbs15()[index % PRBS15_LENGTH], index % 4


def noise_sigma(parameters, folder):
    """Noise at the slicer input: the model with noise less the same run without."""
    quiet, _, _, _ = prbs15_run(parameters, folder, "quiet", periods=1)
    noisy, _, _, _ = prbs15_run(parameters, folder, "noisy", periods=1, noise=True)
    keep = quiet[0] >= bench.START_UP
    return float(np.std(noisy[1][keep] - quiet[1][keep]))


def statistical(parameters, folder, name, sigma, offsets, swing=SWING, shifts=SHIFTS):
    wave, _, _, _ = prbs15_run(parameters, folder, name, swing=swing)
    instants, bits, slicer = measured_bits(parameters)
    clean = stat_eye.bathtub(*wave, instants, bits, np.zeros(bits.size), sigma, shifts)
    offset = stat_eye.bathtub(*wave, instants, bits, offsets[slicer], sigma, shifts)
    return clean, offset


def counted(parameters, folder, name, offsets, swing=SWING, shift=0.0):
    _, _, errors, compared = prbs15_run(parameters, folder, name, swing=swing, shift=shift,
                                        noise=True, offsets=offsets, periods=COUNT_PERIODS,
                                        wave=False)
    return errors / compared, errors, compared


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def corner_setup():
    fits = signoff_sim("model_fit", WORK / "fit")
    offsets = slicer_offsets(WORK / "offset")
    parameters = corner_parameters(fits)
    return parameters, offsets


def corner_impairments(parameters, statistics, corner, kind):
    """Run folder, offset statistics, drawn offsets and noise sigma of a corner."""
    folder = WORK / kind / corner
    folder.mkdir(parents=True, exist_ok=True)
    mean, spread = statistics[corner]
    return folder, mean, spread, drawn_offsets(mean, spread), noise_sigma(parameters[corner], folder)


def bathtub_curves(parameters, statistics):
    lines = []
    for corner in CORNERS:
        folder, mean, spread, offsets, sigma = corner_impairments(parameters, statistics, corner, "bathtub")
        clean, offset = statistical(parameters[corner], folder, "bathtub", sigma, offsets)
        count = [counted(parameters[corner], folder, "count", offsets, shift=shift)
                 for shift in COUNT_SHIFTS]
        lines += [f"corner {corner}",
                  f"noise_sigma_mv        {1e3 * sigma:.4f}",
                  f"offset_mean_mv        {1e3 * mean:.4f}",
                  f"offset_sigma_mv       {1e3 * spread:.4f}",
                  "slicer_offsets_mv     " + " ".join(f"{1e3 * value:.3f}" for value in offsets),
                  f"margin_noise_ps       {1e12 * stat_eye.timing_margin(SHIFTS, clean):.1f}",
                  f"margin_offsets_ps     {1e12 * stat_eye.timing_margin(SHIFTS, offset):.1f}",
                  "shift_ps  ber_noise   ber_offsets"]
        lines += [f"{1e12 * s:8.1f}  {c:.3e}  {o:.3e}" for s, c, o in zip(SHIFTS, clean, offset)]
        lines.append("shift_ps  counted     errors  bits")
        lines += [f"{1e12 * s:8.1f}  {c[0]:.3e}  {c[1]:6d}  {c[2]}" for s, c in zip(COUNT_SHIFTS, count)]
        lines.append("")
    return lines


def sensitivity_curves(parameters, statistics):
    lines = []
    for corner in CORNERS:
        folder, _, _, offsets, sigma = corner_impairments(parameters, statistics, corner, "sensitivity")

        # the best phase of the 20 uApp eye with offsets serves every swing
        _, offset = statistical(parameters[corner], folder, "phase", sigma, offsets)
        best = float(SHIFTS[int(np.argmin(offset))])

        clean_curve, offset_curve, count_curve = [], [], []
        for swing in SWINGS:
            clean, offset = statistical(parameters[corner], folder, "swing", sigma, offsets,
                                        swing=swing, shifts=np.array([best]))
            clean_curve.append(clean[0])
            offset_curve.append(offset[0])
            count_curve.append(counted(parameters[corner], folder, "count", offsets, swing, best))

        def quoted(ratios):
            swing = stat_eye.sensitivity(SWINGS, ratios)
            if swing is None:
                return "not reached in the sweep"
            return f"{1e6 * swing:.2f} uApp, {stat_eye.oma_dbm(swing, RESPONSIVITY):.2f} dBm OMA"

        lines += [f"corner {corner}",
                  f"best_shift_ps         {1e12 * best:.1f}",
                  f"noise_sigma_mv        {1e3 * sigma:.4f}",
                  "slicer_offsets_mv     " + " ".join(f"{1e3 * value:.3f}" for value in offsets),
                  f"sensitivity_noise     {quoted(np.array(clean_curve))}",
                  f"sensitivity_offsets   {quoted(np.array(offset_curve))}",
                  "swing_uapp  oma_dbm  ber_noise   ber_offsets  counted     errors  bits"]
        lines += [f"{1e6 * w:10.1f}  {stat_eye.oma_dbm(w, RESPONSIVITY):7.2f}  {c:.3e}  {o:.3e}    "
                  f"{n[0]:.3e}  {n[1]:6d}  {n[2]}"
                  for w, c, o, n in zip(SWINGS, clean_curve, offset_curve, count_curve)]
        lines.append("")
    return lines


def read_curves(path, kind):
    """Curves of each corner from a record written by this script.

    Returns, by corner, the statistical x values, the noise-only and the
    offset ratios, and the counted x values and ratios.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: file not found")
    stat_header = "shift_ps  ber_noise" if kind == "bathtub" else "swing_uapp"
    count_header = "shift_ps  counted" if kind == "bathtub" else "swing_uapp"
    curves, corner, section = {}, None, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("corner "):
            corner = line.split()[1]
            curves[corner] = ([], [], [], [], [])
            section = None
            continue
        if line.startswith(stat_header):
            section = "stat"
            continue
        if line.startswith(count_header):
            section = "count"
            continue
        # named figures of the corner
        if corner is None or line.lstrip()[0] not in "-0123456789":
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path}, line {number}: not a row of numbers") from None
        x_stat, clean, offset, x_count, count = curves[corner]
        if kind == "bathtub" and section == "stat" and len(fields) == 3:
            x_stat.append(fields[0]), clean.append(fields[1]), offset.append(fields[2])
        elif kind == "bathtub" and section == "count" and len(fields) == 4:
            x_count.append(fields[0]), count.append(fields[1])
        elif kind == "sensitivity" and section == "stat" and len(fields) == 7:
            x_stat.append(fields[0]), clean.append(fields[2]), offset.append(fields[3])
            x_count.append(fields[0]), count.append(fields[4])
        else:
            raise BenchError(f"{path}, line {number}: unexpected row")
    if not curves or any(len(values[0]) == 0 or len(values[3]) == 0 for values in curves.values()):
        raise BenchError(f"{path}: a corner has no curve")
    return {corner: tuple(np.array(values) for values in entries) for corner, entries in curves.items()}


def plot(kind, curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    floor = 1e-16
    for corner, (x_stat, clean, offset, x_count, count) in curves.items():
        line, = axes.semilogy(x_stat, np.clip(offset, floor, 1), label=f"{corner}, offsets")
        axes.semilogy(x_stat, np.clip(clean, floor, 1), ":", color=line.get_color(),
                      label=f"{corner}, noise only")

        # a count of zero has no place on a log axis
        seen = count > 0
        axes.semilogy(x_count[seen], count[seen], "o", color=line.get_color(), markersize=3)
    axes.axhline(stat_eye.TARGET, color="grey", linewidth=0.8)
    axes.set_ylim(floor, 1)
    if kind == "bathtub":
        axes.set_xlabel("sampling shift from the pulse peak (ps)")
        axes.set_title("model, PRBS15 at 8 Gb/s, 20 uApp: statistical lines, counted dots", fontsize=9)
    else:
        axes.set_xscale("log")
        axes.set_xlabel("input swing (uApp)")
        axes.set_title("model, PRBS15 at 8 Gb/s, best phase: statistical lines, counted dots", fontsize=9)
    axes.set_ylabel("bit error ratio")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    kinds = ("bathtub", "sensitivity")
    replot = len(argv) >= 3 and argv[1] == "plot"
    asked = argv[2:] if replot else argv[1:]
    if not asked or any(kind not in kinds for kind in asked) or len(set(asked)) != len(asked):
        print("usage: curves.py [plot] bathtub|sensitivity ...", file=sys.stderr)
        return 2
    records = {kind: bench.ROOT / "doc" / f"{kind}.txt" for kind in asked}
    try:
        if not replot:
            # both curves can share one set of block runs
            parameters, statistics = corner_setup()
            for kind, record in records.items():
                make = bathtub_curves if kind == "bathtub" else sensitivity_curves
                header = [f"# Written by model/curves.py {kind} ('make {kind}') from the lane model, PRBS15",
                          "# at 8 Gb/s, fitted at each corner from signoff sim runs of model_fit (drawn pairs",
                          "# extracted) and of slicer_offset (20 mismatch samples). Statistical ratios use the",
                          "# model's own noise sigma; counted ones run the model with noise and the drawn",
                          "# slicer offsets. Do not edit.", ""]
                record.write_text("\n".join(header + make(parameters, statistics)) + "\n")
        for kind, record in records.items():
            plot(kind, read_curves(record, kind), record.with_suffix(".png"))
    except (BenchError, fit.FitError, stat_eye.EyeError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
