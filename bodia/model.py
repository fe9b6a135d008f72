"""Model bench: fits the Verilog-A model from block runs at the corner and compares it with the chain."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from bodia import measure, post

ROOT = pathlib.Path.cwd()
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "models" / "bodia.va"

SETTINGS = (1, 5, 10, 50, 100)
OSDI = "bodia.osdi"
CARD = "bodia_fit.spice"
FIT = "bodia_fit.json"

# parameter, unit, meaning; the order of the model card and the printout
PARAMETERS = (
    ("gina", "V/V", "INA differential gain at 10 Hz, inverting"),
    ("acm_ina", "V/V", "INA common-mode gain at 60 Hz, magnitude"),
    ("gpga_1", "V/V", "gain stage at setting 10"),
    ("gpga_5", "V/V", "gain stage at setting 50"),
    ("gpga_10", "V/V", "gain stage at setting 100"),
    ("gpga_50", "V/V", "gain stage at setting 500"),
    ("gpga_100", "V/V", "gain stage at setting 1000"),
    ("f0_hz", "Hz", "low-pass pole pair frequency"),
    ("q", "1", "low-pass pole pair quality factor"),
    ("glpf", "V/V", "low-pass DC gain, magnitude, inverting"),
    ("tau_servo_s", "s", "servo integrator time constant from out - vref to ref"),
    ("servo_kp", "V/V", "servo feed-through from out - vref to ref at 10 Hz"),
    ("tau_fs_s", "s", "servo integrator time constant from ina_out - vref to ref in fast settle"),
    ("en_white_v", "V/sqrt(Hz)", "input-referred white noise density"),
    ("fc_flicker_hz", "Hz", "input-referred 1/f noise corner"),
    ("vos_in_v", "V", "input-referred offset, nominal devices"),
    ("ina_low_v", "V", "lowest INA output"),
    ("ina_high_v", "V", "highest INA output"),
    ("pga_low_v", "V", "lowest gain stage output"),
    ("pga_high_v", "V", "highest gain stage output"),
    ("out_low_v", "V", "lowest low-pass output"),
    ("out_high_v", "V", "highest low-pass output"),
    ("rbias_ohm", "ohm", "ibias pin voltage over the bias current"),
)

# messages by which ngspice reports a run that did not complete
FAILURES = re.compile(r"^\s*(error\b|doanalyses:|run simulation\(s\) aborted|.*timestep too small)", re.IGNORECASE | re.MULTILINE)


class ModelError(measure.MeasureError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ModelError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def write_deck(template, name, **fields):
    text = (DECKS / template).read_text()
    fields = {"HEADER": _environment("SIGNOFF_HEADER"), "NETLIST": _environment("SIGNOFF_NETLIST"), "ROOT": str(ROOT), **fields}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z]+@", text)
    if leftover:
        raise ModelError(f"{template}: no value for {', '.join(sorted(set(leftover)))}")
    path = run_folder() / name
    path.write_text(text)
    return path


def check_log(name, log):
    failure = FAILURES.search(log)
    if failure:
        raise ModelError(f"{name}: ngspice reports '{failure.group(0).strip()}'")


class Run:
    """One ngspice run in the run folder, started at once and waited on later."""

    def __init__(self, deck):
        self.deck = deck
        self.log = deck.with_suffix(".log")
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=self.handle, stderr=subprocess.STDOUT)

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.handle.close()

    def wait(self):
        code = self.process.wait()
        self.handle.close()
        log = self.log.read_text(errors="replace")
        if code != 0:
            raise ModelError(f"{self.deck.name}: ngspice exited with {code}")
        check_log(self.deck.name, log)
        return log


def simulate(deck):
    return Run(deck).wait()


def _file(name):
    return run_folder() / name


def complex_at_one_point(path):
    freq, real, imag = measure.read_columns(path, 3)
    if freq.size != 1:
        raise ModelError(f"{path}: expected one frequency, found {freq.size}")
    return complex(real[0], imag[0])


def op_values(path, count=1):
    """The vectors of an operating point that wrdata wrote, each after its own scale column."""
    columns = measure.read_columns(path, 2 * count)
    if columns[0].size != 1:
        raise ModelError(f"{path}: expected one row, found {columns[0].size}")
    values = [float(column[0]) for column in columns[1::2]]
    return values if count > 1 else values[0]


# fits

def fit_lowpass(freq, response, f_max=1e3):
    """DC gain magnitude, pole frequency and Q of an inverting second-order low-pass.

    H = -k w0^2 / (s^2 + s w0 / Q + w0^2), so 1 / H is a real polynomial in s, fitted by least
    squares with each point weighted by |H| for relative error.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size != response.size or freq.size < 5:
        raise ModelError("low-pass fit needs at least five points with one response each")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ModelError("low-pass response has a zero or a value that is not finite")
    use = freq <= f_max
    if np.count_nonzero(use) < 5:
        raise ModelError(f"fewer than five points below {f_max:g} Hz")
    s = 2j * np.pi * freq[use]
    weight = np.abs(response[use])
    basis = np.column_stack([np.ones_like(s), s, s * s]) * weight[:, None]
    target = weight / response[use]
    stacked = np.vstack([basis.real, basis.imag])
    a0, a1, a2 = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]
    if not a0 < 0 or not a2 < 0 or not a1 < 0:
        raise ModelError("the response is not an inverting second-order low-pass")
    gain = -1 / a0
    w0 = math.sqrt(a0 / a2)
    quality = a0 / (a1 * w0)
    fitted = -gain * w0 ** 2 / (s * s + s * w0 / quality + w0 ** 2)
    error = np.max(np.abs(fitted / response[use] - 1))
    if error > 0.05:
        raise ModelError(f"second-order fit misses the response by {100 * error:.1f} percent")
    return gain, w0 / (2 * np.pi), quality


def fit_noise(freq, density, f_low=0.5, f_high=100.0):
    """White density and 1/f corner of a noise density (V/sqrt(Hz)), from S = Sw (1 + fc / f).

    The power density is fitted by least squares in relative error over f_low to f_high.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size != density.size or freq.size < 3:
        raise ModelError("noise fit needs at least three points with one density each")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ModelError("noise density must be finite and positive")
    use = (freq >= f_low * (1 - 1e-9)) & (freq <= f_high * (1 + 1e-9))
    if np.count_nonzero(use) < 3:
        raise ModelError(f"fewer than three points from {f_low:g} to {f_high:g} Hz")
    power = density[use] ** 2
    basis = np.column_stack([np.ones(np.count_nonzero(use)), 1 / freq[use]]) / power[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones(np.count_nonzero(use)), rcond=None)[0]
    # a white density leaves a rounding residue of either sign in the 1/f term
    if abs(flicker) < 1e-9 * white * f_low:
        flicker = 0.0
    if not white > 0 or not flicker >= 0:
        raise ModelError("the noise density is not white plus 1/f")
    error = np.max(np.abs((white + flicker / freq[use]) / power - 1))
    if error > 0.25:
        raise ModelError(f"white plus 1/f fit misses the density by {100 * error:.0f} percent in power")
    return math.sqrt(white), flicker / white


def _response(freq, response, name):
    """A response's frequencies and complex values as arrays, refused unless finite and rising."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size != response.size or freq.size < 2 or not np.all(np.isfinite(response)):
        raise ModelError(f"{name} response needs one finite value at each of two or more frequencies")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ModelError(f"{name} frequencies must be positive and rise")
    return freq, response


def servo_terms(freq, response, loop_gain, f_kp=10.0):
    """Integrator time constant and feed-through of a servo response ref / sense.

    H = 1 / (j w tau) + kp. The stacks' wells make the response depart from this between the
    corner and the band, so tau is read from the imaginary part at the high-pass corner that it
    sets with the loop's in-band gain (loop_gain / (2 pi tau)), and kp is the real part at f_kp.
    """
    freq, response = _response(freq, response, "servo")
    index = int(np.argmin(np.abs(np.log(freq / f_kp))))
    if abs(freq[index] / f_kp - 1) > 1e-3:
        raise ModelError(f"servo response has no point at {f_kp:g} Hz")
    kp = response[index].real
    corner = freq[0]
    for _ in range(3):
        if not freq[0] <= corner <= freq[-1]:
            raise ModelError(f"servo corner {corner:.3g} Hz lies outside the sweep")
        # power law between the two points about the corner, exact for an integrator
        upper = min(int(np.searchsorted(freq, corner, side="right")), freq.size - 1)
        pair = response.imag[upper - 1:upper + 1]
        if not np.all(pair < 0):
            raise ModelError(f"the servo response does not integrate at {corner:.3g} Hz")
        slope = math.log(pair[1] / pair[0]) / math.log(freq[upper] / freq[upper - 1])
        imag = pair[0] * (corner / freq[upper - 1]) ** slope
        tau = -1 / (2 * np.pi * corner * imag)
        corner = loop_gain / (2 * np.pi * tau)
    return tau, kp


def fast_settle_tau(freq, response):
    """Integrator time constant of the servo in fast settle, from its response ref / ina_out.

    H = -1 / (j w tau). ina_out follows ref at unit gain, so |H| = 1 is the fast-settle loop's
    crossover, which sets the settling. tau is read there, 1 / (2 pi f) at the frequency where
    |H| falls through 1, interpolated on logarithmic axes between the two points about it.
    """
    freq, response = _response(freq, response, "fast-settle")
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the fast-settle response does not fall through unity gain inside the sweep")
    upper = int(below[0])
    pair = slice(upper - 1, upper + 1)
    slope = math.log(magnitude[upper] / magnitude[upper - 1]) / math.log(freq[upper] / freq[upper - 1])
    phase = np.degrees(np.angle(response[pair]))
    if abs(slope + 1) > 0.1 or np.any(np.abs(phase - 90) > 20):
        raise ModelError(f"the fast-settle response does not integrate and invert at its crossover "
                         f"(slope {slope:.3g}, phase {phase[0]:.3g} degrees)")
    crossover = freq[upper - 1] * magnitude[upper - 1] ** (-1 / slope)
    return 1 / (2 * np.pi * crossover)


def servo_by_parts(device_admittance, int_admittance, lead_admittance, freq, pairs=16, divider=10.0):
    """Integrator time constant and feed-through from one stack device and the capacitors.

    The stack has two devices for each of its pairs, in series and each at zero bias. The time constant is the sense
    divider's ratio times the stack's resistance times one side's capacitors, and the feed-through
    is the lead capacitor's share of the divided sense, the stack being open at 10 Hz.
    """
    conductance = complex(device_admittance).real
    int_capacitance = complex(int_admittance).imag / (2 * np.pi * freq)
    lead_capacitance = complex(lead_admittance).imag / (2 * np.pi * freq)
    if not conductance > 0 or not int_capacitance > 0 or not lead_capacitance > 0:
        raise ModelError("a stack device or capacitor has no positive admittance")
    resistance = 2 * pairs / conductance
    tau = divider * resistance * int_capacitance
    return tau, lead_capacitance / (lead_capacitance + int_capacitance) / divider


def input_offset(ina_error, pga_error, lpf_error, gina, gpga, glpf):
    """Input-referred offset of the chain at setting 1000 from each block's output error.

    The INA inverts and so does the low-pass: out - vref = gina gpga glpf (inp - inn + vos).
    """
    at_output = -ina_error * gpga * glpf - pga_error * glpf + lpf_error
    return at_output / (gina * gpga * glpf)


def gain_error_db(model_gain, chain_gain):
    if not model_gain > 0 or not chain_gain > 0:
        raise ModelError("a tone gain is not positive")
    return 20 * math.log10(model_gain / chain_gain)


def model_card(values):
    lines = [".model bodia_fit bodia_model ("]
    lines += [f"+ {name}={values[name]:.8g}" for name, _, _ in PARAMETERS]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# runs

def spiceinit():
    # the same options as signoff's own runs, which sky130's models need
    text = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
    (run_folder() / ".spiceinit").write_text(text)


def fit_swing(values, stem, name, block):
    """Lowest and highest output of a block swept into both rails."""
    _, output = measure.read_columns(_file(f"{stem}_swing.txt"), 2)
    low, high = float(output.min()), float(output.max())
    vref = float(_environment("SIGNOFF_VREF"))
    if not low < vref < high:
        raise ModelError(f"the {block} output does not swing about vref")
    values[f"{name}_low_v"], values[f"{name}_high_v"] = low, high


def fit_ina(values):
    errors = {}
    ina_error, pga_centre, ibias_level = op_values(_file("ina_op.txt"), 3)
    differential = complex_at_one_point(_file("ina_dm.txt"))
    common = complex_at_one_point(_file("ina_cm.txt"))
    if not differential.real < 0:
        raise ModelError(f"INA gain at 10 Hz is {differential:.4g}, not inverting")
    values["gina"] = abs(differential)
    values["acm_ina"] = abs(common)
    values["rbias_ohm"] = ibias_level / float(_environment("SIGNOFF_IBIAS"))
    errors["ina"] = ina_error
    freq, density = measure.read_columns(_file("ina_noise.txt"), 2)
    values["en_white_v"], values["fc_flicker_hz"] = fit_noise(freq, density)
    fit_swing(values, "ina", "ina", "INA")
    return errors


def fit_pga(values):
    errors = {}
    for code, nominal in enumerate(SETTINGS):
        gain = complex_at_one_point(_file(f"pga_ac_{code}.txt"))
        if not gain.real > 0:
            raise ModelError(f"gain stage at code {code} gives {gain:.4g}, not non-inverting")
        values[f"gpga_{nominal}"] = abs(gain)
    errors["pga"] = op_values(_file(f"pga_op_{len(SETTINGS) - 1}.txt"))
    fit_swing(values, "pga", "pga", "gain stage")
    return errors


def fit_lpf(values):
    errors = {"lpf": op_values(_file("lpf_op.txt"))}
    freq, real, imag = measure.read_columns(_file("lpf_ac.txt"), 3)
    values["glpf"], values["f0_hz"], values["q"] = fit_lowpass(freq, real + 1j * imag)
    fit_swing(values, "lpf", "out", "low-pass")
    return errors


def fit_servo(values):
    """Servo terms from the plain run, or by parts where its operating point fails.

    At ss_cold Newton finds no operating point for the servo's stacks, so tau_servo_s there is
    the sense divider's ratio times the zero-bias resistance of the 32 stack devices times one
    side's capacitors, and servo_kp the lead capacitor's share. At tt the two routes gave 4749 s
    and 4765 s, and 7.268e-5 and 7.263e-5.
    """
    deck = write_deck("servo.sp", "servo.sp")
    try:
        simulate(deck)
    except ModelError:
        # only the stacks' missing operating point sends the servo by parts; any other failure stands
        if "operating point could not be simulated" not in deck.with_suffix(".log").read_text(errors="replace"):
            raise
        print("model: the servo's operating point failed, so it is taken by parts", file=sys.stderr)
        simulate(write_deck("servo_parts.sp", "servo_parts.sp"))
        columns = measure.read_columns(_file("parts_ac.txt"), 9)
        freq = float(columns[0][0])
        admittances = [complex(columns[k][0], columns[k + 1][0]) for k in (1, 4, 7)]
        tau, kp = servo_by_parts(*admittances, freq)
        route = "by parts"
    else:
        ref_error, _ = op_values(_file("servo_op.txt"), 2)
        if abs(ref_error) > 10e-3:
            raise ModelError(f"servo output {ref_error:.4g} V from the settled ref")
        freq, real, imag = measure.read_columns(_file("servo_ac.txt"), 3)
        tau, kp = servo_terms(freq, real + 1j * imag, values["gpga_100"] * values["glpf"])
        route = "plain"
    values["tau_servo_s"] = tau
    values["servo_kp"] = kp
    return route


def fit_fast_settle(values):
    ref_error = op_values(_file("servo_fs_op.txt"))
    if abs(ref_error) > 10e-3:
        raise ModelError(f"servo output in fast settle {ref_error:.4g} V from the settled ref")
    freq, real, imag = measure.read_columns(_file("servo_fs_ac.txt"), 3)
    values["tau_fs_s"] = fast_settle_tau(freq, real + 1j * imag)


def blocks():
    values = {}
    errors = {}
    # one at a time, beside the chain's transient
    for name in ("ina.sp", "ina_swing.sp", "pga.sp", "lpf.sp", "servo_fs.sp"):
        simulate(write_deck(name, name))
    errors.update(fit_ina(values))
    errors.update(fit_pga(values))
    errors.update(fit_lpf(values))
    fit_fast_settle(values)
    route = fit_servo(values)
    values["vos_in_v"] = input_offset(errors["ina"], errors["pga"], errors["lpf"], values["gina"], values["gpga_100"], values["glpf"])
    return values, route


def compile_model():
    target = run_folder() / OSDI
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (run_folder() / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed on {SOURCE.name}: {result.stderr.strip()[-400:]}")
    return target


def write_fit(values, route):
    folder = run_folder()
    (folder / CARD).write_text(model_card(values))
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "module": "bodia_model",
        "model": "bodia_fit",
        "osdi": OSDI,
        "card": CARD,
        "servo": route,
        "parameters": {name: values[name] for name, _, _ in PARAMETERS},
        "units": {name: unit for name, unit, _ in PARAMETERS},
    }
    (folder / FIT).write_text(json.dumps(record, indent=2) + "\n")


def main():
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit()
    try:
        # the chain's transient is the long run, so it goes first and the block runs share its time
        chain = Run(write_deck("chain.sp", "chain.sp"))
        try:
            values, route = blocks()
        except measure.MeasureError:
            chain.stop()
            raise
        # the deck reports a clipped output itself, which check_log turns into a failure
        chain.wait()
        chain_gain = post._tone_gain("tran_pos.txt")
        compile_model()
        write_fit(values, route)
        simulate(write_deck("model.sp", "model.sp", CARD=folder / CARD, OSDI=folder / OSDI))
        model_gain = post._tone_gain("model_pos.txt")
        signed = gain_error_db(model_gain, chain_gain)
    except measure.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, _, _ in PARAMETERS:
        print(f"{name} = {values[name]:.6g}")
    print(f"chain_gain = {chain_gain:.6g}")
    print(f"model_gain = {model_gain:.6g}")
    print(f"gain_err_signed_db = {signed:.6g}")
    print(f"gain_err_db = {abs(signed):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
