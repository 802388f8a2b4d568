# ==============================================================================
# model.py : parameter fit and check of the real-number model
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from meas import noise, settle, sparam, tone
from meas.wrdata import MeasurementError, emit, guarded, read_table, run_dir, vector

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]

DECK         = ROOT / "benches" / "model.sp"
CORE_INCLUDE = ".include cells/alfspan_core.spice"
COIL_INCLUDE = ".include cells/coils.spice"
MODEL_FILES  = [ROOT / "model" / "alfspan.sv", ROOT / "model" / "alfspan_tone.sv"]
MODES        = ("hg", "lp")
SB_MODES     = ("hgsb", "lpsb")

TONE_HZ     = 6e9
SB_TONE_HZ  = 2.5e9
SUB_BAND    = (2e9, 3e9)
SAMPLE_S    = 1 / 120e9
TAPS        = 96
FIT_BAND    = (1e9, 30e9)
GAIN_BAND   = (2e9, 10e9)
EXCLUDE_HZ  = 0.25e9
OUT_WEIGHT  = 0.1
DC_WEIGHT   = 3.0
RIDGE       = 1e-3

SETTLE_TAUS_S = np.array([0.5, 1, 2, 3, 5, 10, 20, 50, 100, 200, 500]) * 1e-9
SETTLE_RIDGE  = 1e-6
SETTLE_SHARE  = 0.03

MODEL_AMPLITUDE = 5e-3
MODEL_START_S   = 100e-9
MODEL_WINDOW_S  = 400e-9
GAIN_WINDOW_S   = 50e-9
ENVELOPE_S      = 1e-9
FINAL_S         = 50e-9

# ------------------------------------------------------------------------------
# Band response
# ------------------------------------------------------------------------------


def response(taps, frequency, sample_s=SAMPLE_S):
    """Response of FIR taps at the given frequencies."""
    delays = np.arange(len(taps)) * sample_s
    return np.exp(-2j * np.pi * np.outer(frequency, delays)) @ taps


def fit_points(frequency, check_hz=TONE_HZ):
    """Points the band fit may use: FIT_BAND less a window around the check tone."""
    return (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1]) & (np.abs(frequency - check_hz) > EXCLUDE_HZ)


def fit_taps(frequency, s21, taps=TAPS, sample_s=SAMPLE_S, check_hz=TONE_HZ):
    """Least-squares FIR fit of S21, weighted to the band, with no DC gain.

    Outside the band the response is held loosely, and a small ridge keeps
    the taps from growing where no point constrains them (30 GHz to Nyquist).
    """
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    use = fit_points(frequency, check_hz)
    in_band = (frequency >= GAIN_BAND[0]) & (frequency <= GAIN_BAND[1])
    if np.count_nonzero(use & in_band) < taps // 4:
        raise MeasurementError(f"{np.count_nonzero(use & in_band)} fit points in the band, "
                               f"{taps // 4} needed")

    points = np.concatenate([[0.0], frequency[use]])
    target = np.concatenate([[0.0], s21[use]])
    weight = np.concatenate([[DC_WEIGHT], np.where(in_band[use], 1.0, OUT_WEIGHT)])

    basis = np.exp(-2j * np.pi * np.outer(points, np.arange(taps) * sample_s)) * weight[:, None]
    matrix = np.vstack([basis.real, basis.imag, np.sqrt(RIDGE) * np.eye(taps)])
    rhs = np.concatenate([(target * weight).real, (target * weight).imag, np.zeros(taps)])
    return np.linalg.lstsq(matrix, rhs, rcond=None)[0]


def fit_error_db(frequency, s21, taps, band=GAIN_BAND):
    """Largest and rms magnitude error of the fit over the band."""
    try:
        inside = sparam.in_band(frequency, band)
    except MeasurementError as error:
        raise MeasurementError(f"fit check: {error}") from None
    error = 20 * np.log10(np.abs(response(taps, frequency[inside])) / np.abs(s21[inside]))
    return np.max(np.abs(error)), np.sqrt(np.mean(error ** 2))

# ------------------------------------------------------------------------------
# Noise and compression
# ------------------------------------------------------------------------------


def noise_density(frequency, inoise, band=GAIN_BAND):
    """Input-referred density (V/sqrt(Hz)) of the incident wave, band average.

    inoise is referred to the source's open-circuit voltage, which is twice
    the incident wave, so its power is divided by four.
    """
    try:
        inside = sparam.in_band(frequency, band)
    except MeasurementError as error:
        raise MeasurementError(f"noise run: {error}") from None
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"the noise run has fewer than 3 points from {band[0] / 1e9:g} "
                               f"to {band[1] / 1e9:g} GHz")
    if np.any(inoise[inside] <= 0):
        raise MeasurementError("the noise run holds a non-positive density")
    return np.sqrt(np.mean(inoise[inside]) / 4)


def noise_figure_db(density):
    """NF of an incident-wave density, whose source-referred power is four times its own."""
    return noise.noise_figure_db(4 * density ** 2)


def cubic_term(gain_ratio, amplitude):
    """k3 of x - k3 x^3 from the tone gain over the small-signal gain.

    A tone of peak A keeps 1 - 3/4 k3 A^2 of its small-signal gain.
    """
    if amplitude <= 0:
        raise MeasurementError("tone amplitude is not positive")
    return 4 * (1 - gain_ratio) / (3 * amplitude ** 2)


def tone_run(frequency, vout_ac, time, vsrc, vout, tone_hz=TONE_HZ):
    """Incident amplitude and gain ratio of one tone run."""
    figures = tone.tone_figures(frequency, vout_ac, time, vsrc, vout, tone_hz)
    grid = tone.window_grid(time, tone_hz)
    amplitude = abs(tone.component(np.interp(grid, time, vsrc), 1)) / 2
    ratio = 10 ** ((figures["gain_tone_db"] - figures["gain_ss_db"]) / 20)
    return amplitude, ratio

# ------------------------------------------------------------------------------
# Mode settling
# ------------------------------------------------------------------------------


def departure_fit(time, departure, edge, stop, taus=SETTLE_TAUS_S):
    """Weights of fixed exponentials that sum to the departure after an edge.

    The departure is 1 at the edge and falls toward 0, so the weights add up
    to 1. Q3's current overshoots past its final value before it settles, so
    a single time constant does not fit, while a fixed set of them keeps the
    fit linear. A small ridge keeps neighbouring weights from cancelling.
    """
    span = (time >= edge) & (time < stop)
    if np.count_nonzero(span) < 2 * len(taus):
        raise MeasurementError(f"{np.count_nonzero(span)} points from {edge:g} to {stop:g} s, "
                               f"{2 * len(taus)} needed")
    elapsed = time[span] - edge
    basis = np.exp(-elapsed[:, None] / np.asarray(taus)[None, :])

    # the last weight is 1 less the others
    matrix = basis[:, :-1] - basis[:, -1:]
    rhs = departure[span] - basis[:, -1]
    ridge = np.sqrt(SETTLE_RIDGE * len(elapsed)) * np.eye(len(taus) - 1)
    weights = np.linalg.lstsq(np.vstack([matrix, ridge]), np.concatenate([rhs, np.zeros(len(taus) - 1)]),
                              rcond=None)[0]
    weights = np.append(weights, 1 - weights.sum())
    error = basis @ weights - departure[span]
    return weights, np.sqrt(np.mean(error ** 2))


def departure_curve(weights, elapsed, taus=SETTLE_TAUS_S):
    return np.exp(-np.asarray(elapsed)[:, None] / np.asarray(taus)[None, :]) @ weights


def last_outside(elapsed, departure, share=SETTLE_SHARE):
    """Last time at which a departure lies outside share of its step."""
    outside = np.flatnonzero(np.abs(departure) > share)
    return elapsed[outside[-1]] if len(outside) else 0.0


def mode_settling(time, lp, stages, operating):
    """Departure of the gain-stage currents after each LP edge, and its fit.

    The gain follows the mean of Q2's and Q3's collector currents, each
    normalised to 1 before the edge and 0 once settled; stages maps a stage
    to its emitter voltage and operating gives those voltages in each mode.
    """
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not increasing")
    rise, fall = settle.find_edges(time, lp)

    # the low-power phase ends where the pin starts to fall, ahead of its half-swing crossing
    low_power_end = settle.departure(time, lp, fall) - settle.EDGE_S

    edges = {}
    for edge_name, edge, stop, before, after in (("down", rise, low_power_end, "hg", "lp"),
                                                 ("up", fall, time[-1], "lp", "hg")):
        departures = []
        for stage, signal in stages.items():
            start, final = operating[before][stage], operating[after][stage]
            if abs(start - final) < 1e-6 * max(abs(start), abs(final)):
                raise MeasurementError(f"{stage}: the same emitter voltage in both modes")
            departures.append((signal - final) / (start - final))
        departure = np.mean(departures, axis=0)

        weights, error = departure_fit(time, departure, edge, stop)
        span = (time >= edge) & (time < stop)
        edges[edge_name] = {"weights": weights, "fit_rms": error,
                            "current_settle": last_outside(time[span] - edge, departure[span])}
    return edges


def read_operating(log_text):
    """DC emitter voltages of Q2 and Q3 per mode, from the deck's echo lines."""
    operating = {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) >= 1 and fields[0] == "operating":
            if len(fields) != 4 or fields[1] not in MODES:
                raise MeasurementError(f"garbled operating line: {line.strip()}")
            try:
                operating[fields[1]] = {"q2": float(fields[2]), "q3": float(fields[3])}
            except ValueError:
                raise MeasurementError(f"garbled operating line: {line.strip()}") from None
    for mode in MODES:
        if mode not in operating:
            raise MeasurementError(f"no operating point for mode {mode}")
    return operating

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------


def parameter_text(params):
    lines = [f"sample_ps     {SAMPLE_S * 1e12:.9f}",
             f"taps          {len(params['gain_hg'])}"]
    for mode in MODES + SB_MODES:
        lines.append(f"{'gain_' + mode:<14}" + " ".join(f"{tap:.9e}" for tap in params[f"gain_{mode}"]))
    for mode in MODES + SB_MODES:
        lines.append(f"{'noise_' + mode:<14}{params[f'noise_{mode}']:.9e}")
    for mode in MODES + SB_MODES:
        lines.append(f"{'cubic_' + mode:<14}{params[f'cubic_{mode}']:.9e}")
    for edge in ("down", "up"):
        pairs = " ".join(f"{tau * 1e9:.6g} {weight:.9e}" for tau, weight in zip(SETTLE_TAUS_S, params[f"settle_{edge}"]))
        lines.append(f"settle_{edge}   {len(SETTLE_TAUS_S)} {pairs}")
    return "\n".join(lines) + "\n"

# ------------------------------------------------------------------------------
# Model run and its measurement
# ------------------------------------------------------------------------------


def read_model_table(path):
    """Time, rfout, lp and sb of the tone driver's table."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: file not found")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["time_ps", "rfout", "lp", "sb"]:
            raise MeasurementError(f"{path}: unexpected header {' '.join(header)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 4:
        raise MeasurementError(f"{path}: no data rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    return data[:, 0] * 1e-12, data[:, 1], data[:, 2], data[:, 3]


def read_model_output(path):
    """Time, rfout and lp of the tone driver's table."""
    return read_model_table(path)[:3]


def tone_amplitude(time, signal, start, stop, frequency=TONE_HZ):
    """Peak amplitude of one tone over a window, by a least-squares sine fit.

    The fit has no leakage when the window holds a sample more or less than
    a whole number of periods, which a plain correlation would have.
    """
    inside = (time >= start) & (time < stop)
    if (stop - start) * frequency < 1 or np.count_nonzero(inside) < 8:
        raise MeasurementError(f"window {start:g} to {stop:g} s holds less than a period or too few samples")
    phase = 2 * np.pi * frequency * time[inside]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(len(phase))])
    sine, cosine, _ = np.linalg.lstsq(basis, signal[inside], rcond=None)[0]
    return np.hypot(sine, cosine)


def envelope(time, signal, start, stop, block=ENVELOPE_S, frequency=TONE_HZ):
    """Tone amplitude in consecutive blocks; returns block centres and amplitudes."""
    count = int(np.floor((stop - start) / block + 1e-9))
    starts = start + block * np.arange(count)
    return starts + block / 2, np.array([tone_amplitude(time, signal, begin, begin + block, frequency)
                                         for begin in starts])


def amplitude_settling(centres, amplitude, edge, stop, share=SETTLE_SHARE):
    """Time from the edge until the amplitude stays within share of its final value.

    The final value is the mean of the last FINAL_S. The two halves of that
    span must agree within a third of share, or the phase is too short to tell.
    """
    final_blocks = np.flatnonzero((centres > stop - FINAL_S) & (centres < stop))
    final = np.mean(amplitude[final_blocks])
    half = len(final_blocks) // 2
    drift = np.mean(amplitude[final_blocks[half:]]) - np.mean(amplitude[final_blocks[:half]])
    if abs(drift) > share / 3 * final:
        raise MeasurementError(f"the amplitude is still moving {stop - edge:g} s after the edge at {edge:g} s")

    deviation = np.abs(amplitude - final) / final
    inside = np.flatnonzero((centres > edge) & (centres < stop))
    outside = inside[deviation[inside] > share]
    if len(outside) == 0:
        return 0.0

    # interpolate between the last block outside and the next one
    last = outside[-1]
    fraction = (deviation[last] - share) / (deviation[last] - deviation[last + 1])
    return centres[last] + fraction * (centres[last + 1] - centres[last]) - edge


def pin_edges(time, lp):
    """Times of the first rise of lp and of its fall after that."""
    high = np.flatnonzero(np.asarray(lp) > 0.5)
    if len(high) == 0:
        raise MeasurementError("lp never rises in the model's record")
    low = np.flatnonzero(np.asarray(lp[high[0]:]) < 0.5)
    if len(low) == 0:
        raise MeasurementError("lp never falls in the model's record")
    return time[high[0]], time[high[0] + low[0]]


def model_figures(time, rfout, lp, amplitude, down, up, stop):
    step = np.median(np.diff(time))
    for name, seen, asked in zip(("rise", "fall"), pin_edges(time, lp), (down, up)):
        if abs(seen - asked) > 2 * step:
            raise MeasurementError(f"lp's {name} is at {seen:g} s in the model's record, not at {asked:g} s")

    gain = {
        "hg": tone_amplitude(time, rfout, down - GAIN_WINDOW_S, down) / amplitude,
        "lp": tone_amplitude(time, rfout, up - GAIN_WINDOW_S, up) / amplitude,
    }
    centres, amplitude_values = envelope(time, rfout, ENVELOPE_S, stop)
    settle_down = amplitude_settling(centres, amplitude_values, down, up)
    settle_up = amplitude_settling(centres, amplitude_values, up, stop)
    return gain, settle_down, settle_up


def sub_band_figures(time, rfout, lp, sb, amplitude, down, stop, frequency=SB_TONE_HZ):
    """Gains and settling of the model's SB run.

    High-gain mode is read before the LP rise, low-power mode at the end.
    """
    step = np.median(np.diff(time))
    if np.any(np.asarray(sb) < 0.5):
        raise MeasurementError("sb is not high throughout the model's SB record")
    high = np.flatnonzero(np.asarray(lp) > 0.5)
    if len(high) == 0:
        raise MeasurementError("lp never rises in the model's SB record")
    if abs(time[high[0]] - down) > 2 * step:
        raise MeasurementError(f"lp's rise is at {time[high[0]]:g} s in the model's SB record, not at {down:g} s")
    if np.any(np.asarray(lp[high[0]:]) < 0.5):
        raise MeasurementError("lp falls again in the model's SB record")

    gain = {
        "hgsb": tone_amplitude(time, rfout, down - GAIN_WINDOW_S, down, frequency) / amplitude,
        "lpsb": tone_amplitude(time, rfout, stop - GAIN_WINDOW_S, stop, frequency) / amplitude,
    }
    centres, amplitude_values = envelope(time, rfout, ENVELOPE_S, stop, frequency=frequency)
    return gain, amplitude_settling(centres, amplitude_values, down, stop)


def model_window(params):
    """Phase length that holds twice the slower edge's settling to 1% of its step."""
    elapsed = np.linspace(0, 20 * SETTLE_TAUS_S[-1], 20001)
    longest = max(last_outside(elapsed, departure_curve(params[f"settle_{edge}"], elapsed), 0.01)
                  for edge in ("down", "up"))
    return max(MODEL_WINDOW_S, np.ceil(2 * longest / 100e-9) * 100e-9)


def run(command, folder, log_name, env=None):
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    text = Path(folder, log_name).read_text()
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode} (see {log_name})")
    return text


def run_model(folder, params):
    Path(folder, "model_params.txt").write_text(parameter_text(params))
    run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, MODEL_FILES)], folder, "iverilog.log")

    window = model_window(params)
    down = MODEL_START_S
    up = down + window
    stop = up + window
    run(["vvp", "-n", "model.vvp", "+params=model_params.txt", "+out=model_out.txt",
         f"+amp={MODEL_AMPLITUDE:g}", f"+freq={TONE_HZ:g}", f"+down_ns={down * 1e9:g}",
         f"+up_ns={up * 1e9:g}", f"+stop_ns={stop * 1e9:g}", "+sb=0", "+seed=1"], folder, "vvp.log")
    time, rfout, lp, sb = read_model_table(os.path.join(folder, "model_out.txt"))
    if np.any(sb > 0.5):
        raise MeasurementError("sb is high in the model's full-band record")
    return model_figures(time, rfout, lp, MODEL_AMPLITUDE, down, up, stop)


def run_model_sub_band(folder, params):
    """The model with SB high and a 2.5 GHz tone through one LP rise, built by run_model."""
    down = MODEL_START_S
    stop = down + model_window(params)
    run(["vvp", "-n", "model.vvp", "+params=model_params.txt", "+out=model_sb_out.txt",
         f"+amp={MODEL_AMPLITUDE:g}", f"+freq={SB_TONE_HZ:g}", f"+down_ns={down * 1e9:g}",
         f"+stop_ns={stop * 1e9:g}", "+sb=1", "+seed=1"], folder, "vvp_sb.log")
    time, rfout, lp, sb = read_model_table(os.path.join(folder, "model_sb_out.txt"))
    return sub_band_figures(time, rfout, lp, sb, MODEL_AMPLITUDE, down, stop)

# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------


def write_deck(folder, coils):
    """The bench deck on the signoff run's core, with the given coil file in the coils' places."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    text = DECK.read_text()
    if CORE_INCLUDE not in text:
        raise MeasurementError(f"{DECK} has no line {CORE_INCLUDE}")
    if COIL_INCLUDE not in text:
        raise MeasurementError(f"{DECK} has no line {COIL_INCLUDE}")
    if not (ROOT / coils).is_file():
        raise MeasurementError(f"{coils}: file not found")
    text = text.replace(CORE_INCLUDE, f".include {header}\n.include {netlist}")
    text = text.replace(COIL_INCLUDE, f".include {ROOT / coils}")
    text = text.replace(".include cells/", f".include {ROOT}/cells/")
    Path(folder, "model.sp").write_text(text)

    # the kit's osdi devices load from .spiceinit beside the deck
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not kit.is_file():
        raise MeasurementError(f"{kit}: file not found")
    shutil.copy(kit, Path(folder, ".spiceinit"))


def simulate(folder, coils):
    write_deck(folder, coils)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = run(["ngspice", "-b", "model.sp"], folder, "model_spice.log", env)
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise MeasurementError(f"ngspice failed: {errors[0]} (see model_spice.log)")
    return text


def fit_mode(folder, mode, spot_file, check_hz, band):
    """Taps and their error over the band, the check point's response and the noise density of one mode."""
    ac_path = os.path.join(folder, f"model_ac_{mode}.txt")
    frequency, ac = read_table(ac_path, complex_data=True)
    s21 = 2 * vector(ac, "v(rfout)", ac_path)
    taps = fit_taps(frequency, s21, check_hz=check_hz)
    errors = fit_error_db(frequency, s21, taps, band)

    spot_path = os.path.join(folder, spot_file)
    spot_frequency, spot = read_table(spot_path, complex_data=True)

    noise_path = os.path.join(folder, f"model_noise_{mode}.txt")
    noise_frequency, noise = read_table(noise_path)
    density = noise_density(noise_frequency, vector(noise, "inoise_spectrum", noise_path), band)
    return taps, errors, (spot_frequency, vector(spot, "v(rfout)", spot_path)), density


def fit_sub_band(folder, params, record):
    """Taps and noise of both SB modes and the cubic term of high-gain mode with SB.

    The taps leave out the window around the 2.5 GHz check and are judged
    over the sub-band. The bench runs no tone in low-power mode with SB, to
    keep it short, so that mode takes the full band's cubic term.
    """
    spots = {}
    for mode in SB_MODES:
        taps, errors, spots[mode], params[f"noise_{mode}"] = fit_mode(
            folder, mode, f"model_ac2g5_{mode}.txt", SB_TONE_HZ, SUB_BAND)
        params[f"gain_{mode}"] = taps
        record[f"fit_{mode}_max_db"], record[f"fit_{mode}_rms_db"] = errors
        record[f"s21_{mode}_2g5_db"] = tone.ss_gain_db(*spots[mode], SB_TONE_HZ)

    tran_path = os.path.join(folder, "model_tone_hgsb.txt")
    time, tran = read_table(tran_path)
    amplitude, ratio = tone_run(*spots["hgsb"], time, vector(tran, "v(src)", tran_path),
                                vector(tran, "v(rfout)", tran_path), SB_TONE_HZ)
    params["cubic_hgsb"] = cubic_term(ratio, amplitude)
    params["cubic_lpsb"] = params["cubic_lp"]


def fit_parameters(folder, log_text):
    params = {}
    record = {}
    for mode in MODES:
        taps, errors, spot, params[f"noise_{mode}"] = fit_mode(
            folder, mode, f"model_ac6_{mode}.txt", TONE_HZ, GAIN_BAND)
        params[f"gain_{mode}"] = taps
        record[f"fit_{mode}_max_db"], record[f"fit_{mode}_rms_db"] = errors
        record[f"s21_{mode}_6g_db"] = tone.ss_gain_db(*spot, TONE_HZ)

        tran_path = os.path.join(folder, f"model_tone_{mode}.txt")
        time, tran = read_table(tran_path)
        amplitude, ratio = tone_run(*spot, time, vector(tran, "v(src)", tran_path),
                                    vector(tran, "v(rfout)", tran_path), TONE_HZ)
        params[f"cubic_{mode}"] = cubic_term(ratio, amplitude)

    fit_sub_band(folder, params, record)

    settle_path = os.path.join(folder, "model_settle.txt")
    time, vectors = read_table(settle_path)
    stages = {stage: vector(vectors, name, settle_path) for stage, name in settle.STAGES.items()}
    edges = mode_settling(time, vector(vectors, "v(lp)", settle_path), stages, read_operating(log_text))
    for edge in ("down", "up"):
        params[f"settle_{edge}"] = edges[edge]["weights"]
        record[f"current_settle_{edge}_ns"] = 1e9 * edges[edge]["current_settle"]
        record[f"settle_fit_{edge}_rms"] = edges[edge]["fit_rms"]
    return params, record

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def coil_file(argv):
    """The coils' netlist from '--coils FILE', relative to the project's root; lumped by default."""
    if not argv:
        return "cells/coils.spice"
    if len(argv) == 2 and argv[0] == "--coils":
        return argv[1]
    raise MeasurementError(f"usage: python -m meas.model [--coils FILE], not {' '.join(argv)}")


@guarded
def main(argv):
    coils = coil_file(argv)
    folder = run_dir()
    log_text = simulate(folder, coils)
    params, record = fit_parameters(folder, log_text)
    gain, settle_down, settle_up = run_model(folder, params)
    sb_gain, sb_settle_down = run_model_sub_band(folder, params)

    model_hg_db = 20 * np.log10(gain["hg"])
    model_lp_db = 20 * np.log10(gain["lp"])
    model_hgsb_db = 20 * np.log10(sb_gain["hgsb"])
    model_lpsb_db = 20 * np.log10(sb_gain["lpsb"])
    emit("s21_error_db", abs(model_hg_db - record["s21_hg_6g_db"]))
    emit("settle_ns", 1e9 * max(settle_down, settle_up))
    emit("s21_sb_error_db", abs(model_hgsb_db - record["s21_hgsb_2g5_db"]))

    emit("s21_model_hg_db", model_hg_db)
    emit("s21_transistor_hg_db", record["s21_hg_6g_db"])
    emit("s21_lp_error_db", abs(model_lp_db - record["s21_lp_6g_db"]))
    emit("settle_down_ns", 1e9 * settle_down)
    emit("settle_up_ns", 1e9 * settle_up)
    for edge in ("down", "up"):
        emit(f"current_settle_{edge}_ns", record[f"current_settle_{edge}_ns"])
        emit(f"settle_fit_{edge}_rms", record[f"settle_fit_{edge}_rms"])
    for mode in MODES:
        emit(f"fit_{mode}_max_db", record[f"fit_{mode}_max_db"])
        emit(f"noise_{mode}_nv", 1e9 * params[f"noise_{mode}"])
        emit(f"nf_{mode}_db", noise_figure_db(params[f"noise_{mode}"]))
        emit(f"cubic_{mode}", params[f"cubic_{mode}"])

    emit("s21_model_hgsb_db", model_hgsb_db)
    emit("s21_transistor_hgsb_db", record["s21_hgsb_2g5_db"])
    emit("s21_lpsb_error_db", abs(model_lpsb_db - record["s21_lpsb_2g5_db"]))
    emit("settle_down_sb_ns", 1e9 * sb_settle_down)
    for mode in SB_MODES:
        emit(f"fit_{mode}_max_db", record[f"fit_{mode}_max_db"])
        emit(f"noise_{mode}_nv", 1e9 * params[f"noise_{mode}"])
        emit(f"nf_{mode}_db", noise_figure_db(params[f"noise_{mode}"]))
        emit(f"cubic_{mode}", params[f"cubic_{mode}"])


if __name__ == "__main__":
    main()
