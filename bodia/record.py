"""The 30 s synthetic record: the fitted Verilog-A model of the chain at setting 1000 on an EEG-like input.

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
# an even number of seconds, so that the half-hertz delta tones fall on bins too
WINDOW = (6.0, 30.0)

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
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    vref = np.broadcast_to(np.asarray(vref, dtype=float), output.shape)
    if time.ndim != 1 or time.shape != output.shape:
        raise measure.MeasureError("the record needs one output sample for each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output)) and np.all(np.isfinite(vref))):
        raise measure.MeasureError("the record holds a value that is not finite")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the record's time must rise")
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


def ina_view(folder):
    """Whether a run simulated the INA as extracted or from its schematic, from the cells that signoff gave it."""
    path = pathlib.Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if "/build/extracted/ina" in text:
        return "extracted"
    if re.search(r"^\.subckt ina ", text, re.MULTILINE | re.IGNORECASE):
        return "schematic"
    raise measure.MeasureError(f"{path} holds no INA")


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
x1 vdd 0 sig body out 0 0 vdd channel vos={{vos_el}} cm=1

.control
pre_osdi {files['osdi']}
set num_threads=1
save out x1.vref sig body

* the model's gain at the setting, from its settled operating point
ac lin 1 {ALPHA[0]!r} {ALPHA[0]!r}
let gain = mag(v(out) / (v(sig) - v(body)))
wrdata gain.txt gain

tran {0.5 / RATE!r} {DURATION!r} 0 {0.5 / RATE!r}
* the steps are uneven and crowd at the noise's corners, so the record is written on a uniform grid
linearize out x1.vref sig body
wrdata record.txt v(out) v(x1.vref) v(sig) v(body)
.endc
.end
"""


def simulate(deck, folder):
    folder = pathlib.Path(folder)
    (folder / "record.sp").write_text(deck)
    for name in ("record.txt", "gain.txt"):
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
    return float(gain[0]), read_record(folder / "record.txt")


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
        gain, (time, output, vref, source) = simulate(record_deck(files, corner, noise), out)
        figures = alpha_snr(time, output, vref, gain)
        # the same measure on the source itself, for what the chain adds
        source_figures = alpha_snr(time, source, 0.0, 1.0)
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
    }
    (out / "record.json").write_text(json.dumps(summary, indent=2) + "\n")

    # matplotlib is needed here only, not by the measurement
    from bodia import plots
    plots.record_plot(out, out / "record.png")
    print(f"alpha_snr_db = {figures['snr_db']:.2f} (tone {1e6 * figures['tone_v']:.3f} uV, "
          f"noise {1e9 * figures['noise_vrms']:.1f} nVrms in {ALPHA_BAND[0]:g} to {ALPHA_BAND[1]:g} Hz, "
          f"{corner['name']}, setting {SETTING}), source alone {source_figures['snr_db']:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
