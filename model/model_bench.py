# ----------------------------------------------------------------------------
# model_bench.py : model fit at one corner, and its eye against transistors
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import model_fit as fit                                     # noqa: E402
import prbs_post                                            # noqa: E402
from wrdata import read_table                               # noqa: E402
from prbs_source import EDGE, I_MEAN, I_ONE, I_ZERO, PERIODS, PRBS7_LENGTH, prbs7  # noqa: E402

BINARY        = ROOT / "build" / "model" / "Vrx_lane_tb"
BIT_RATE      = 8e9
STEPS_PER_UI  = 32
TONE          = (15e-3, 150e6)          # amplitude and frequency of the PRBS decks' supply tone
CARRIER       = 1.5e9                   # the carrier parameter of bench/model_supply.sp
START_UP      = prbs_post.START_UP
NGSPICE_LIMIT = 1800                    # s, the PRBS deck takes about five minutes
MODEL_LIMIT   = 300
SUPPLY_ROWS   = 100


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def netlist_cells(netlist):
    text = Path(netlist).read_text()
    return re.findall(r"^\.subckt\s+(\S+)", text, flags=re.IGNORECASE | re.MULTILINE)


def wrapped(deck, header, netlist):
    """A bench deck with the corner's header and the cells ahead of its body.

    The lane fixture includes every block's schematic too. ngspice keeps the
    first definition of a subcircuit and ignores the rest with a warning, so
    the supplied netlist, which holds the extracted pairs, must come first.
    """
    lines = Path(deck).read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def run_deck(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(wrapped(ROOT / "bench" / f"{name}.sp", header, netlist))
    environment = dict(os.environ, ROOT=str(ROOT))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=NGSPICE_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran longer than {NGSPICE_LIMIT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, flags=re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed, see {folder / (name + '.log')}")

    # decks on the lane fixture bring every schematic, which must lose
    if "lane_fixture.inc" in deck.read_text():
        for cell in netlist_cells(netlist):
            if f"redefinition of .subckt {cell}, ignored" not in log:
                raise BenchError(f"{name}: no sign that the supplied {cell} replaced its schematic")
    return log


def read_supply_record(path):
    """Time and differential voltage of the supply-modulation run."""
    table = read_table(path, ("time", "supply_differential"), SUPPLY_ROWS, BenchError)
    return table["time"], table["supply_differential"]


def printed(log, names, source):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
        if not found:
            raise BenchError(f"{source}: {name} was not printed")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"{source}: {name} = {found[-1]} is not a number") from None
        if not np.isfinite(values[name]):
            raise BenchError(f"{source}: {name} is not finite")
    return values


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def pulse_peak(poles, residues, direct, delay, unit_interval):
    """Time of the peak of the fitted front end's response to one bit."""
    time = np.arange(0, 20 * unit_interval, unit_interval / 200)

    def step(t):
        t = np.clip(t, 0, None)
        return np.real(direct + np.sum(residues[None, :] / poles[None, :]
                                       * (np.exp(poles[None, :] * t[:, None]) - 1), axis=1))

    pulse = step(time) - step(time - unit_interval)
    return float(time[np.argmax(pulse)] + delay)


def delay_reserve(delay_modulation, tone_amplitude=TONE[0]):
    """Delay added to the fitted one, which a fixed delay moves no eye.

    It holds the swing that the tone gives the delay and one step more, so
    that the modulated delay never turns negative, rounding included.
    """
    return abs(delay_modulation) * tone_amplitude + 1 / (BIT_RATE * STEPS_PER_UI)


def fit_corner(folder, header, netlist):
    """Runs the block decks, fits them and returns the model's parameters."""
    run_deck("ac", folder, header, netlist)
    frequency, response = fit.read_response(folder / "ac.txt")
    supply = printed(run_deck("psrr", folder, header, netlist), ["supply_gain"], "psrr")["supply_gain"]

    noise = printed(run_deck("noise", folder, header, netlist), ["in_rms_ua"], "noise")
    run_deck("model_supply", folder, header, netlist)
    modulation = fit.supply_modulation(*read_supply_record(folder / "model_supply.txt"), *TONE, CARRIER)
    offset = printed(run_deck("slicer_offset", folder, header, netlist), ["offset_mv"], "slicer_offset")

    loop = fit.fit_loop(frequency, response)
    poles, residues, direct, delay, error = fit.fit_front(frequency, response, loop)
    if error > fit.FIT_LIMIT:
        raise BenchError(f"front-end fit misses the ac response by {100 * error:.1f}%, "
                         f"at most {100 * fit.FIT_LIMIT:g}% allowed")
    gain = fit.front_gain(poles, residues, direct)
    unit_interval = 1 / BIT_RATE

    delay += delay_reserve(modulation[1])

    parameters = {
        "dt":             unit_interval / STEPS_PER_UI,
        "steps_per_ui":   STEPS_PER_UI,
        "bit_rate":       BIT_RATE,
        "bits":           PERIODS * PRBS7_LENGTH,
        "prbs_order":     7,
        "i_mean":         I_MEAN,
        "swing_app":      I_ONE - I_ZERO,
        "edge":           EDGE,
        **fit.front_parameters(poles, residues, direct, delay),
        "dc_zt0":         gain,
        "dc_wu":          loop[1],
        "dc_ws":          loop[2],
        "supply_gain":    supply,
        "supply_gain_mod":  modulation[0],
        "supply_delay_mod": modulation[1],
        "supply_lag":       modulation[3],
        "tone_amplitude": TONE[0],
        "tone_freq":      TONE[1],
        "noise_density":  fit.noise_density(noise["in_rms_ua"] * 1e-6, frequency, response),
        "noise_seed":     1,
        "offset_0":       offset["offset_mv"] * 1e-3,
        "offset_1":       offset["offset_mv"] * 1e-3,
        "offset_2":       offset["offset_mv"] * 1e-3,
        "offset_3":       offset["offset_mv"] * 1e-3,
        "sample_time":    unit_interval + pulse_peak(poles, residues, direct, delay, unit_interval),
        "skip_s":         START_UP,
    }
    figures = {
        "zt_dbohm":         20 * np.log10(gain),
        "highpass_mhz":     fit.highpass_corner(*loop) / 1e6,
        "loop_wu_mhz":      loop[1] / (2 * np.pi * 1e6),
        "loop_ws_mhz":      loop[2] / (2 * np.pi * 1e6),
        "delay_ps":         delay * 1e12,
        "fit_error_pct":    100 * error,
        "supply_gain_db":   20 * np.log10(supply),
        "gain_mod_per_v":   modulation[0],
        "delay_mod_ps_v":   modulation[1] * 1e12,
        "noise_ua":         noise["in_rms_ua"],
        "slicer_offset_mv": offset["offset_mv"],
    }
    return parameters, figures


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def run_model(folder, parameters, name="model", wave=True):
    """Runs the Verilator model.

    Returns its wave (None unless asked for), its decisions, and the
    checker's error count and compared bits.
    """
    if not BINARY.is_file():
        raise BenchError(f"{BINARY} is missing, run 'make model' first")
    fit.write_parameters(folder / f"{name}_params.txt", parameters)
    wave_path, decisions_path = folder / f"{name}_wave.txt", folder / f"{name}_decisions.txt"
    arguments = [str(BINARY), f"+params={name}_params.txt", f"+decisions={decisions_path.name}"]
    if wave:
        arguments.append(f"+wave={wave_path.name}")
    try:
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True,
                              timeout=MODEL_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"model ran longer than {MODEL_LIMIT} s") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"model run failed: {done.stderr.strip()[-400:]}")
    counts = printed(done.stdout, ["errors", "bits_checked"], f"{name} run")
    if counts["bits_checked"] <= 0:
        raise BenchError(f"{name} run: the checker compared no bits")
    return (read_wave(wave_path, parameters) if wave else None, read_decisions(decisions_path),
            int(counts["errors"]), int(counts["bits_checked"]))


def read_wave(path, parameters):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    steps = int(parameters["steps_per_ui"])
    if table.shape[1] != steps + 1 or table.shape[0] < 2:
        raise BenchError(f"{path}: {table.shape[1]} columns, {steps + 1} expected")
    time = (table[:, :1] + np.arange(steps)[None, :] * parameters["dt"]).ravel()
    return time, table[:, 1:].ravel()


def read_decisions(path):
    if Path(path).is_file() and not Path(path).read_text().strip():
        raise BenchError(f"{path}: no decisions")
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[1] != 3 or table.shape[0] == 0:
        raise BenchError(f"{path}: expected rows of time, slicer and bit")
    if not np.all(np.isin(table[:, 2], (0, 1))):
        raise BenchError(f"{path}: a decision is not 0 or 1")
    return table[:, 0], table[:, 2].astype(np.uint8)


def model_eye(wave, decisions, pattern, unit_interval):
    """Best vertical eye of the model's wave, measured as the transistors' is."""
    time, differential = wave
    instants, bits = decisions
    keep = instants >= START_UP
    instants, bits = instants[keep], bits[keep]
    offset, _ = prbs_post.align(bits, pattern)
    expected = prbs_post.expected_bits(bits.size, pattern, offset)
    return prbs_post.best_eye(time, differential, instants, expected, unit_interval)


def eye_error_pct(model_mv, transistor_mv):
    """Model eye against the transistors' eye, in percent of the latter."""
    if transistor_mv == 0:
        raise BenchError("transistor eye is exactly zero, a relative error has no value")
    return 100 * abs(model_mv - transistor_mv) / abs(transistor_mv)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return tuple(Path(os.environ[name]) for name in names)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("fit", "agreement"):
        print("usage: model_bench.py fit|agreement", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = environment()
        parameters, figures = fit_corner(folder, header, netlist)
        fit.write_parameters(folder / "model_params.txt", parameters)

        if argv[1] == "agreement":
            pattern = prbs7()
            unit_interval = 1 / BIT_RATE
            noiseless = dict(parameters, noise_density=0.0,
                             **{f"offset_{k}": 0.0 for k in range(4)})
            wave, decisions, _, _ = run_model(folder, noiseless)
            model_mv = 1e3 * model_eye(wave, decisions, pattern, unit_interval)

            run_deck("prbs", folder, header, netlist)
            record = prbs_post.read_record(folder / prbs_post.RECORD_NAME)
            transistor_mv = prbs_post.measure(record, pattern)["eye_mv"]
            figures = {
                "eye_error_pct":     eye_error_pct(model_mv, transistor_mv),
                "eye_mv":            model_mv,
                "transistor_eye_mv": transistor_mv,
                **figures,
            }
    except (BenchError, fit.FitError, prbs_post.MeasurementError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(prbs_post.format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
