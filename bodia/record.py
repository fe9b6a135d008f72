"""The 30 s synthetic record: the fitted Verilog-A model of the chain at setting 1000 on an EEG-like input,
with an electrode pop halfway and a fast-settle pulse from the fs pin.

Run as python3 -m bodia.record MODEL_RUN OUT (make record). MODEL_RUN is the run folder of the
model bench, which holds the compiled model, its card and its parameters. OUT receives the deck,
the simulator's log, the waveform, record.json and record.png.
"""

import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

from bodia import measure, model

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "include" / "channel_model.spice"
CORNERS = ROOT / "signoff" / "bodia.limits.toml"

CORNER = "tt"
SETTING = 1000
DURATION = 30.0
RATE = 1000.0
SEED = 1
# Every window is an even number of seconds, so that the half-hertz delta tones fall on bins too.
# The one before the pop ends at the pop.
WINDOW = (7.0, 15.0)

# electrode pop: a step of the inp half-cell offset, with a pulse on fs from the same instant
POP_AT = 15.0
POP_V = 30e-3
FS_LEN = 5e-3
RECOVERY_BAND = 0.25

# input, peak amplitudes in volts and phases in radians
ALPHA = (10.0, 5e-6, 0.0)
DELTA = ((0.5, 8e-6, 0.3), (1.5, 6e-6, 1.1), (2.5, 4e-6, 2.0), (3.5, 2e-6, 2.9))
ALPHA_BAND = (8.0, 13.0)

# the model bench's fit, and the parameters that the record takes from it
FIT = "bodia_fit.json"
WHITE_KEY = "en_white_v"
CORNER_KEY = "fc_flicker_hz"
GAIN_KEYS = ("gina", f"gpga_{SETTING // 10}", "glpf")


def noise_sequence(white, corner, rate, duration, seed):
    """Samples of a Gaussian noise whose one-sided density is white**2 * (1 + corner / f), in V**2/Hz.

    A white sequence from numpy's default generator, seeded, is shaped in frequency by
    sqrt(1 + corner / f) and scaled so that its white part has the density white**2 up to
    rate / 2. The DC term is dropped. The shaping is circular over the whole sequence.
    """
    if not (white > 0 and math.isfinite(white)):
        raise measure.MeasureError(f"white noise level {white!r} must be positive")
    if not (corner >= 0 and math.isfinite(corner)):
        raise measure.MeasureError(f"1/f corner {corner!r} must not be negative")
    count = int(round(rate * duration))
    if count < 16:
        raise measure.MeasureError(f"{count} samples are too few for a noise sequence")
    generator = np.random.default_rng(seed)
    spectrum = np.fft.rfft(generator.standard_normal(count))
    freq = np.fft.rfftfreq(count, 1.0 / rate)
    shape = np.zeros_like(freq)
    shape[1:] = np.sqrt(1.0 + corner / freq[1:])
    return np.fft.irfft(spectrum * shape, count) * white * math.sqrt(rate / 2.0)


def _trace(time, output, vref):
    """The record's time, output and vref as float arrays, refused unless time rises and all is finite."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    vref = np.broadcast_to(np.asarray(vref, dtype=float), output.shape)
    if time.ndim != 1 or time.shape != output.shape:
        raise measure.MeasureError("the record needs one output sample for each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output)) and np.all(np.isfinite(vref))):
        raise measure.MeasureError("the record holds a value that is not finite")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the record's time must rise")
    return time, output, vref


def alpha_snr(time, output, vref, gain, window=WINDOW, rate=RATE, tone=ALPHA[0], band=ALPHA_BAND):
    """SNR of the recovered alpha tone, in dB, with the tone's amplitude and the band's noise.

    The output is taken as out - vref, divided by gain (the model's gain at the setting), which
    refers it to the input, and resampled by linear interpolation on a uniform grid of rate
    samples a second over window (start and stop in seconds). An offset, a slope and the tone
    at its known frequency (cosine and sine) are fitted to it by least squares, and the tone's
    amplitude is the peak of the fitted sine. The noise is what remains after the fit is taken
    off: its one-sided power in band (low edge included, high edge not) is summed from the bins
    of its discrete Fourier transform over the same window, with no taper. The window must hold
    whole seconds, so that a tone at a whole number of hertz falls on a bin. The SNR is the
    tone's power (half its amplitude squared) over that noise power.
    """
    time, output, vref = _trace(time, output, vref)
    if not (gain > 0 and math.isfinite(gain)):
        raise measure.MeasureError(f"gain {gain!r} must be positive")
    start, stop = window
    if time[0] > start + 1e-9 or time[-1] < stop - 1e-9:
        raise measure.MeasureError(f"the record spans {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")
    span = stop - start
    if abs(span - round(span)) > 1e-9 or round(span) < 1:
        raise measure.MeasureError(f"the window of {span:g} s is not a whole number of seconds")
    count = int(round(span * rate))
    grid = start + np.arange(count) / rate
    signal = (np.interp(grid, time, output) - np.interp(grid, time, vref)) / gain

    # offset, slope and tone
    phase = 2 * np.pi * tone * grid
    basis = np.column_stack([np.ones(count), grid - start, np.cos(phase), np.sin(phase)])
    fit = np.linalg.lstsq(basis, signal, rcond=None)[0]
    amplitude = float(math.hypot(fit[2], fit[3]))
    residual = signal - basis @ fit

    freq = np.fft.rfftfreq(count, 1.0 / rate)
    power = 2 * np.abs(np.fft.rfft(residual)) ** 2 / count ** 2
    inside = (freq >= band[0] - 1e-9) & (freq < band[1] - 1e-9)
    if not np.any(inside) or band[1] > rate / 2:
        raise measure.MeasureError(f"no bin of the window lies in {band[0]:g} to {band[1]:g} Hz")
    noise = float(np.sum(power[inside]))
    if noise <= 0:
        raise measure.MeasureError("no noise in the band, so the SNR is not defined")
    if amplitude <= 0:
        raise measure.MeasureError("no tone at all")
    return {"snr_db": 10 * math.log10(0.5 * amplitude ** 2 / noise),
            "tone_v": amplitude, "noise_vrms": math.sqrt(noise)}


def recovery(time, output, vref, start, band=RECOVERY_BAND):
    """How the output answers a disturbance at start: its recovery time and its peak excursion.

    The recovery time (recovery_s) runs from start until the output stays within band (volts) of
    vref, with the crossing back into the band after the last sample outside it interpolated
    linearly. It is zero where the output never leaves the band. The peak (peak_v) is the
    largest excursion of out - vref after start, with its sign, and peak_s its time from start.
    An output still outside the band at the end of the record has no recovery time.
    """
    time, output, vref = _trace(time, output, vref)
    if not (band > 0 and math.isfinite(band)):
        raise measure.MeasureError(f"band {band!r} must be positive")
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError(f"the record spans {time[0]:g} to {time[-1]:g} s, which does not hold {start:g} s")
    after = time >= start
    times = time[after]
    deviation = output[after] - vref[after]
    error = np.abs(deviation)
    peak = int(np.argmax(error))
    figures = {"recovery_s": 0.0, "peak_v": float(deviation[peak]), "peak_s": float(times[peak] - start)}
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return figures
    last = int(outside[-1])
    if last == error.size - 1:
        raise measure.MeasureError(f"the output is still {error[-1]:.3g} V from vref at the end of the record")
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    figures["recovery_s"] = float(times[last] + fraction * (times[last + 1] - times[last]) - start)
    return figures


def window_after(start, stop=DURATION):
    """The longest window of an even number of seconds that starts at start and ends by stop."""
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise measure.MeasureError("a window edge is not finite")
    span = 2 * math.floor((stop - start) / 2 + 1e-9)
    if span < 2:
        raise measure.MeasureError(f"{stop - start:.3g} s from {start:g} s leave no window of two seconds")
    return (start, start + span)


def read_parameters(path):
    """The fitted model's input-referred noise and passband gain at the record's setting, from its JSON."""
    try:
        with open(path) as handle:
            fit = json.load(handle)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    parameters = fit.get("parameters") if isinstance(fit, dict) else None
    if not isinstance(parameters, dict):
        raise measure.MeasureError(f"{path} holds no parameters")
    values = {}
    for key in (WHITE_KEY, CORNER_KEY) + GAIN_KEYS:
        value = parameters.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise measure.MeasureError(f"{path}: {key} is missing or not a number")
        values[key] = float(value)
    values["passband_gain"] = math.prod(values[key] for key in GAIN_KEYS)
    return values


def read_record(path):
    """Time, out, vref and the differential input (sig - body) from the deck's wrdata file."""
    time, out, _, vref, _, sig, _, body = measure.read_columns(path, 8)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError(f"{path}: time does not rise")
    return time, out, vref, sig - body


def read_trace(path):
    """Time, out and vref at the simulator's own time points, from the deck's wrdata file.

    wrdata prints times to nine digits, so the short steps about a breakpoint repeat a time. The
    last sample of each time is kept.
    """
    time, out, _, vref = measure.read_columns(path, 4)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise measure.MeasureError(f"{path}: time does not rise")
    last = np.append(np.diff(time) > 0, True)
    if np.count_nonzero(last) < 2:
        raise measure.MeasureError(f"{path}: fewer than two distinct times")
    return time[last], out[last], vref[last]


def model_files(folder):
    """The compiled model, its card and its fit in the model bench's run folder."""
    folder = pathlib.Path(folder).resolve()
    try:
        fit = json.loads((folder / FIT).read_text())
        found = {"fit": folder / FIT, "osdi": folder / fit["osdi"], "card": folder / fit["card"]}
        card = found["card"].read_text()
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise measure.MeasureError(f"no fitted model in {folder}: {error!r}") from error
    if not found["osdi"].is_file():
        raise measure.MeasureError(f"{found['osdi']} is missing")
    if ".model bodia_fit bodia_model" not in card:
        raise measure.MeasureError(f"{found['card']} holds no model card bodia_fit")
    return found


def cell_view(folder, cell="ina"):
    """Whether a run simulated a block as extracted or from its schematic, from the cells that signoff gave it."""
    path = pathlib.Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    # signoff names an extracted cell in a comment above it, or included its netlist by path
    if re.search(rf"^\* {cell}, extracted\b", text, re.MULTILINE) or f"/build/extracted/{cell}" in text:
        return "extracted"
    if re.search(rf"^\.subckt {cell} ", text, re.MULTILINE | re.IGNORECASE):
        return "schematic"
    raise measure.MeasureError(f"{path} holds no {cell}")


def ina_view(folder):
    return cell_view(folder, "ina")


def corner_values(name=CORNER):
    with open(CORNERS, "rb") as handle:
        config = tomllib.load(handle)
    for corner in config["corner"]:
        if corner["name"] == name:
            return corner
    raise measure.MeasureError(f"{CORNERS} has no corner {name}")


def _pwl(time, value):
    pairs = [f"{t:.6g} {v:.6e}" for t, v in zip(time, value)]
    lines = ["+ " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "\n".join(lines)


def record_deck(files, corner, noise):
    params = dict(corner["params"])
    param_text = " ".join(f"{key}={value!r}" for key, value in params.items())
    tones = [ALPHA] + list(DELTA)
    source = " + ".join(f"{amplitude!r}*sin(2*pi*{freq!r}*time + {phase!r})" for freq, amplitude, phase in tones)
    noise_time = np.arange(noise.size + 1) / RATE
    noise_value = np.append(noise, noise[0])
    return f"""bodia model, synthetic record of {DURATION:g} s at setting {SETTING}, {corner['name']}
.include {FIXTURE}
.include {files['card']}
.param vdd={corner['vdd']!r} {param_text}
.temp {corner['temp']!r}
.options reltol=1e-5 abstol=1e-15 vntol=1e-9

vdd vdd 0 {{vdd}}

* alpha, delta and the seeded input noise in series between body and sig
bsig sig noisy v = {source}
vnoise noisy body dc 0 ac 1 pwl(
{_pwl(noise_time, noise_value)}
+ )

* the pop adds to the inp half-cell offset, in series with it
vpop sig electrode pwl(0 0 {POP_AT!r} 0 {POP_AT + 1e-6!r} {POP_V!r})
x1 vdd 0 electrode body out 0 0 vdd channel vos={{vos_el}} cm=1 fs_at={POP_AT!r} fs_len={FS_LEN!r}

.control
pre_osdi {files['osdi']}
set num_threads=1
save out x1.vref sig body

* the model's gain at the setting, from its settled operating point
ac lin 1 {ALPHA[0]!r} {ALPHA[0]!r}
let gain = mag(v(out) / (v(sig) - v(body)))
wrdata gain.txt gain

tran {0.5 / RATE!r} {DURATION!r} 0 {0.5 / RATE!r}
wrdata trace.txt v(out) v(x1.vref)
* the steps are uneven and crowd at the noise's corners, so the record is written on a uniform grid
linearize out x1.vref sig body
wrdata record.txt v(out) v(x1.vref) v(sig) v(body)
.endc
.end
"""


def simulate(deck, folder):
    folder = pathlib.Path(folder)
    (folder / "record.sp").write_text(deck)
    for name in ("record.txt", "trace.txt", "gain.txt"):
        (folder / name).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", "record.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise measure.MeasureError(f"ngspice did not finish: {error}") from error
    (folder / "record.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {result.returncode}, see {folder / 'record.log'}")
    model.check_log("record.sp", result.stdout + result.stderr)
    freq, gain = measure.read_columns(folder / "gain.txt", 2)
    if freq.size != 1 or not gain[0] > 0:
        raise measure.MeasureError(f"{folder / 'gain.txt'}: expected one positive gain")
    return float(gain[0]), read_record(folder / "record.txt"), read_trace(folder / "trace.txt")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m bodia.record MODEL_RUN OUT", file=sys.stderr)
        return 2
    out = pathlib.Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        files = model_files(argv[1])
        parameters = read_parameters(files["fit"])
        corner = corner_values()
        ina = ina_view(argv[1])
        noise = noise_sequence(parameters[WHITE_KEY], parameters[CORNER_KEY], RATE, DURATION, SEED)
        gain, (time, output, vref, source), trace = simulate(record_deck(files, corner, noise), out)
        pop = recovery(*trace, POP_AT)
        # the chain passes no band while fs is high, so the window after the pop also waits for its end
        after = window_after(POP_AT + max(pop["recovery_s"], FS_LEN))
        figures = alpha_snr(time, output, vref, gain)
        after_figures = alpha_snr(time, output, vref, gain, window=after)
        # the same measure on the source itself, for what the chain adds
        source_figures = alpha_snr(time, source, 0.0, 1.0)
        source_after = alpha_snr(time, source, 0.0, 1.0, window=after)
    except measure.MeasureError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1

    grid = np.arange(int(round(DURATION * RATE)) + 1) / RATE
    np.savez(out / "record.npz", time=grid, source=np.interp(grid, time, source),
             recovered=(np.interp(grid, time, output) - np.interp(grid, time, vref)) / gain)
    summary = {
        "corner": corner["name"], "setting": SETTING, "duration_s": DURATION, "seed": SEED,
        "window_s": list(WINDOW), "band_hz": list(ALPHA_BAND),
        "gain": gain, "passband_gain": parameters["passband_gain"],
        "noise_white_v_rthz": parameters[WHITE_KEY], "noise_corner_hz": parameters[CORNER_KEY],
        "alpha": {"freq_hz": ALPHA[0], "amplitude_v": ALPHA[1]},
        "delta": [{"freq_hz": f, "amplitude_v": a, "phase_rad": p} for f, a, p in DELTA],
        "interference_vpp": 2 * corner["params"]["vcm_pk"], "electrode_offset_v": corner["params"]["vos_el"],
        "model": {name: str(path) for name, path in files.items()}, "ina": ina,
        "snr_db": figures["snr_db"], "tone_v": figures["tone_v"], "noise_vrms": figures["noise_vrms"],
        "source_snr_db": source_figures["snr_db"],
        "pop": {"at_s": POP_AT, "step_v": POP_V, "fs_len_s": FS_LEN, "band_v": RECOVERY_BAND, **pop},
        "after": {"window_s": list(after), "snr_db": after_figures["snr_db"], "tone_v": after_figures["tone_v"],
                  "noise_vrms": after_figures["noise_vrms"], "source_snr_db": source_after["snr_db"]},
    }
    (out / "record.json").write_text(json.dumps(summary, indent=2) + "\n")

    band = f"{ALPHA_BAND[0]:g} to {ALPHA_BAND[1]:g} Hz"
    print(f"alpha_snr_db = {figures['snr_db']:.2f} (before the pop, {WINDOW[0]:g} to {WINDOW[1]:g} s, "
          f"tone {1e6 * figures['tone_v']:.3f} uV, noise {1e9 * figures['noise_vrms']:.1f} nVrms in {band}, "
          f"{corner['name']}, setting {SETTING}), source alone {source_figures['snr_db']:.2f} dB")
    print(f"pop_recovery_ms = {1e3 * pop['recovery_s']:.3f} ({1e3 * POP_V:g} mV pop at {POP_AT:g} s, "
          f"{1e3 * FS_LEN:g} ms on fs, to within {RECOVERY_BAND:g} V of vref)")
    print(f"pop_peak_v = {pop['peak_v']:.4f} (out - vref, {1e3 * pop['peak_s']:.3f} ms after the pop)")
    print(f"alpha_snr_after_db = {after_figures['snr_db']:.2f} (after recovery and the fs pulse, {after[0]:.4f} to {after[1]:.4f} s, "
          f"tone {1e6 * after_figures['tone_v']:.3f} uV, noise {1e9 * after_figures['noise_vrms']:.1f} nVrms in {band}), "
          f"source alone {source_after['snr_db']:.2f} dB")

    # matplotlib draws the plot only, so the figures above stand without it
    try:
        from bodia import plots
    except ImportError as error:
        print(f"record: record.png not drawn ({error})", file=sys.stderr)
        return 0
    plots.record_plot(out, out / "record.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
