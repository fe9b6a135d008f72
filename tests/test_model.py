import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bodia import model

ROOT = Path(__file__).resolve().parents[1]


def lowpass(freq, gain, f0, quality):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return -gain * w0 ** 2 / (s * s + s * w0 / quality + w0 ** 2)


def decades(start, stop, points):
    return np.logspace(math.log10(start), math.log10(stop), int(round(points * math.log10(stop / start))) + 1)


# low-pass fit

@pytest.mark.parametrize("gain, f0, quality", [(1.0, 150.0, 0.707), (0.98, 123.0, 0.9), (1.02, 190.0, 0.5)])
def test_lowpass_fit_recovers_a_second_order_response(gain, f0, quality):
    freq = decades(1, 3e3, 20)
    fitted = model.fit_lowpass(freq, lowpass(freq, gain, f0, quality))
    assert fitted == pytest.approx((gain, f0, quality), rel=1e-6)


def test_lowpass_fit_refuses_a_non_inverting_response():
    freq = decades(1, 3e3, 20)
    with pytest.raises(model.ModelError):
        model.fit_lowpass(freq, -lowpass(freq, 1.0, 150.0, 0.707))


def test_lowpass_fit_refuses_a_first_order_response():
    freq = decades(1, 3e3, 20)
    with pytest.raises(model.ModelError):
        model.fit_lowpass(freq, -1 / (1 + 1j * freq / 150.0))


def test_lowpass_fit_refuses_a_short_or_broken_sweep():
    freq = decades(1, 3e3, 20)
    response = lowpass(freq, 1.0, 150.0, 0.707)
    with pytest.raises(model.ModelError):
        model.fit_lowpass(freq[:3], response[:3])
    response[4] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_lowpass(freq, response)


# noise fit

@pytest.mark.parametrize("white, corner", [(40e-9, 20.0), (70e-9, 50.0), (20e-9, 0.0)])
def test_noise_fit_recovers_white_level_and_corner(white, corner):
    freq = decades(0.1, 1e3, 10)
    density = white * np.sqrt(1 + corner / freq)
    fitted_white, fitted_corner = model.fit_noise(freq, density)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_corner == pytest.approx(corner, rel=1e-6, abs=1e-6)


def test_noise_fit_refuses_a_garbled_density():
    freq = decades(0.1, 1e3, 10)
    density = 40e-9 * np.sqrt(1 + 20 / freq)
    for broken in (-density, np.where(freq > 10, np.nan, density)):
        with pytest.raises(model.ModelError):
            model.fit_noise(freq, broken)
    with pytest.raises(model.ModelError):
        model.fit_noise(freq[freq > 200], density[freq > 200])


def test_noise_fit_refuses_a_density_that_rises_with_frequency():
    freq = decades(0.1, 1e3, 10)
    with pytest.raises(model.ModelError):
        model.fit_noise(freq, 40e-9 * np.sqrt(freq))


# servo

@pytest.mark.parametrize("tau, kp", [(4800.0, 7e-5), (22.0, -1.1e-4)])
def test_servo_terms_recover_integrator_and_feed_through(tau, kp):
    freq = decades(1e-4, 10, 10)
    response = 1 / (2j * np.pi * freq * tau) + kp
    assert model.servo_terms(freq, response, 100.0) == pytest.approx((tau, kp), rel=1e-6)


def test_servo_terms_refuse_a_response_that_does_not_integrate():
    freq = decades(1e-4, 10, 10)
    with pytest.raises(model.ModelError):
        model.servo_terms(freq, -1 / (2j * np.pi * freq * 100.0), 100.0)


def test_servo_terms_need_a_point_at_10_hz_and_the_corner_in_the_sweep():
    freq = decades(1e-4, 5, 10)
    with pytest.raises(model.ModelError):
        model.servo_terms(freq, 1 / (2j * np.pi * freq * 100.0), 100.0)
    freq = decades(1, 10, 10)
    with pytest.raises(model.ModelError):
        model.servo_terms(freq, 1 / (2j * np.pi * freq * 4800.0), 100.0)


# fast settle

@pytest.mark.parametrize("tau", [55e-6, 120e-6, 34e-6])
def test_fast_settle_tau_is_read_at_the_crossover(tau):
    freq = decades(10, 1e6, 10)
    assert model.fast_settle_tau(freq, -1 / (2j * np.pi * freq * tau)) == pytest.approx(tau, rel=1e-9)


def test_fast_settle_tau_follows_a_doubled_time_constant():
    freq = decades(10, 1e6, 10)
    single = model.fast_settle_tau(freq, -1 / (2j * np.pi * freq * 55e-6))
    double = model.fast_settle_tau(freq, -1 / (2j * np.pi * freq * 110e-6))
    assert double / single == pytest.approx(2.0, rel=1e-9)


def test_fast_settle_tau_ignores_what_lies_away_from_the_crossover():
    # the op-amp's finite gain at low frequency and a second pole three decades above
    freq = decades(10, 1e6, 10)
    s = 2j * np.pi * freq
    tau = 55e-6
    response = -1 / (s * tau + 1 / 1e4) / (1 + s / (2 * np.pi * 3e6))
    assert model.fast_settle_tau(freq, response) == pytest.approx(tau, rel=2e-3)


def test_fast_settle_tau_refuses_a_garbled_response():
    freq = decades(10, 1e6, 10)
    response = -1 / (2j * np.pi * freq * 55e-6)
    # not inverting, no unity crossing in the sweep, a flat response, a value that is not finite
    for broken in (-response, response * 1e-4, response * 1e6, np.full(freq.size, 0.5 + 0j)):
        with pytest.raises(model.ModelError):
            model.fast_settle_tau(freq, broken)
    holed = response.copy()
    holed[20] = np.nan
    with pytest.raises(model.ModelError):
        model.fast_settle_tau(freq, holed)
    with pytest.raises(model.ModelError):
        model.fast_settle_tau(freq[::-1], response[::-1])
    with pytest.raises(model.ModelError):
        model.fast_settle_tau(freq[:1], response[:1])


def test_fast_settle_fit_reads_the_block_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    freq = decades(10, 1e6, 10)
    response = -1 / (2j * np.pi * freq * 55e-6)
    rows = [f"{f:.9e} {h.real:.9e} {h.imag:.9e}" for f, h in zip(freq, response)]
    (tmp_path / "servo_fs_ac.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "servo_fs_op.txt").write_text(" 1.8 9.5e-06\n")
    values = {}
    model.fit_fast_settle(values)
    assert values["tau_fs_s"] == pytest.approx(55e-6, rel=1e-6)
    (tmp_path / "servo_fs_op.txt").write_text(" 1.8 0.6\n")
    with pytest.raises(model.ModelError):
        model.fit_fast_settle(values)
    (tmp_path / "servo_fs_op.txt").unlink()
    with pytest.raises(model.measure.MeasureError):
        model.fit_fast_settle(values)


def test_servo_by_parts_is_divider_times_stack_times_capacitance():
    freq = 1.0
    conductance = 1e-14
    capacitance = 40e-12
    lead = 27e-15
    tau, kp = model.servo_by_parts(conductance, 2j * np.pi * freq * capacitance, 2j * np.pi * freq * lead, freq)
    assert tau == pytest.approx(10 * 32 / conductance * capacitance)
    assert kp == pytest.approx(lead / (lead + capacitance) / 10)
    with pytest.raises(model.ModelError):
        model.servo_by_parts(-conductance, 2j * np.pi * capacitance, 2j * np.pi * lead, freq)


# offset and agreement

def test_input_offset_refers_each_block_error_to_the_input():
    gina, gpga, glpf = 10.0, 100.0, 1.0
    # an INA offset of 20 uV at its input shows as -200 uV at its output
    assert model.input_offset(-gina * 20e-6, 0.0, 0.0, gina, gpga, glpf) == pytest.approx(20e-6)
    # a gain stage error of +1 mV reaches the output as -1 mV, which is -1 uV at the input
    assert model.input_offset(0.0, 1e-3, 0.0, gina, gpga, glpf) == pytest.approx(-1e-6)
    assert model.input_offset(0.0, 0.0, 1e-3, gina, gpga, glpf) == pytest.approx(1e-6)


def test_gain_error_keeps_its_sign():
    assert model.gain_error_db(1000.0, 990.0) == pytest.approx(20 * math.log10(1000 / 990))
    assert model.gain_error_db(990.0, 1000.0) == pytest.approx(-20 * math.log10(1000 / 990))
    with pytest.raises(model.ModelError):
        model.gain_error_db(0.0, 1000.0)


# simulation output

def test_missing_or_garbled_output_raises(tmp_path):
    with pytest.raises(model.measure.MeasureError):
        model.op_values(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.8 2.0e-3\n 1.8 oops\n")
    with pytest.raises(model.measure.MeasureError):
        model.op_values(garbled, 1)
    two_rows = tmp_path / "two.txt"
    two_rows.write_text(" 1.8 2.0e-3\n 1.8 2.1e-3\n")
    with pytest.raises(model.ModelError):
        model.op_values(two_rows, 1)
    single = tmp_path / "single.txt"
    single.write_text(" 1.8 2.0e-3 1.8 -4.0e-6\n")
    assert model.op_values(single, 2) == [2.0e-3, -4.0e-6]


def test_ngspice_errors_are_caught():
    with pytest.raises(model.ModelError):
        model.check_log("x.sp", "Doing analysis\nError: gain stage output 0.01 V from vref\n")
    with pytest.raises(model.ModelError):
        model.check_log("x.sp", "doAnalyses: TRAN:  Timestep too small\n")
    model.check_log("x.sp", "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_decks_fill_every_field(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(model, "DECKS", ROOT / "benches" / "model")
    for deck in sorted((ROOT / "benches" / "model").glob("*.sp")):
        fields = {"CARD": "card", "OSDI": "osdi"} if deck.name == "model.sp" else {}
        text = model.write_deck(deck.name, deck.name, **fields).read_text()
        assert "@" not in text
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(model.ModelError):
        model.write_deck("ina.sp", "ina.sp")



# the model itself

VALUES = {"gina": 9.9, "acm_ina": 1e-4, "gpga_1": 1.0, "gpga_5": 5.0, "gpga_10": 10.0, "gpga_50": 50.0, "gpga_100": 99.0,
          "f0_hz": 150.0, "q": 0.707, "glpf": 1.01, "tau_servo_s": 50.0, "servo_kp": 0.0, "tau_fs_s": 50e-6,
          "en_white_v": 40e-9, "fc_flicker_hz": 20.0, "vos_in_v": 1e-3, "ina_low_v": 0.05, "ina_high_v": 1.75,
          "pga_low_v": 0.05, "pga_high_v": 1.75, "out_low_v": 0.1, "out_high_v": 1.7, "rbias_ohm": 8e5}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("osdi") / "bodia.osdi"
    subprocess.run(["openvaf", str(ROOT / "models" / "bodia.va"), "-o", str(path)], check=True, capture_output=True)
    return path


def run_model(folder, osdi, body, control, values=VALUES):
    """Printed figures of a deck around one model instance with the given card."""
    (folder / "card.spice").write_text(model.model_card(values))
    deck = f"""model check
.include card.spice
vdd vdd 0 1.8
vref vref 0 0.75
ib vdd ibias 1u
{body}
.control
pre_osdi {osdi}
{control}
.endc
.end
"""
    (folder / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    model.check_log("check.sp", result.stdout + result.stderr)
    return [float(value) for value in re.findall(r"^\S+ = (\S+)$", result.stdout, re.MULTILINE)], result.stdout + result.stderr


def test_model_gain_corner_and_noise_follow_its_parameters(tmp_path, osdi):
    corner = 99 * 1.01 / (2 * math.pi * 50.0)
    body = """vin inp vref dc 0 ac 1
vinn inn vref 0
nbodia vdd 0 inp inn vref ibias 0 0 vdd 0 out bodia_fit"""
    control = f"""op
print v(out)
ac lin 1 10 10
print vm(out)
ac lin 1 {corner} {corner}
print vm(out)
noise v(out) vin dec 1 2 20
setplot previous
print inoise_spectrum[0]"""
    printed, log = run_model(tmp_path, osdi, body, control)
    assert len(printed) == 4, log
    out_dc, gain_10hz, gain_corner, noise_2hz = printed
    # the servo holds out at vref against 1 mV times 1000 of offset
    assert out_dc == pytest.approx(0.75, abs=1e-6)
    in_band = 9.9 * 99 * 1.01

    def expected(freq):
        low_pass = -lowpass(freq, 1.0, 150.0, 0.707)
        servo = 99 * 1.01 * low_pass / (2j * math.pi * freq * 50.0)
        return abs(in_band * low_pass / (1 + servo))

    assert gain_10hz == pytest.approx(expected(10.0), rel=1e-5)
    assert gain_corner == pytest.approx(expected(corner), rel=1e-5)
    assert gain_corner == pytest.approx(in_band / math.sqrt(2), rel=3e-3)
    assert noise_2hz == pytest.approx(40e-9 * math.sqrt(1 + 20 / 2), rel=1e-3)


@pytest.mark.parametrize("tau", [50e-6, 100e-6])
def test_fast_settle_integrates_ina_out_with_its_time_constant(tmp_path, osdi, tau):
    # with fs high, ref = vref - (ina_out - vref) / (s tau) and ina_out = ref - gina vd, so the
    # INA's gain becomes gina s tau / (1 + s tau)
    body = """vin inp vref dc 0 ac 1
vinn inn vref 0
nbodia vdd 0 inp inn vref ibias 0 0 vdd vdd out bodia_fit"""
    control = """op
print v(out)
ac lin 1 10 10
print vm(out)"""
    printed, log = run_model(tmp_path, osdi, body, control, {**VALUES, "tau_fs_s": tau})
    assert len(printed) == 2, log
    out_dc, gain_10hz = printed
    assert out_dc == pytest.approx(0.75, abs=1e-6)
    s = 2j * math.pi * 10.0 * tau
    expected = abs(9.9 * s / (1 + s) * 99 * 1.01 * lowpass(10.0, 1.0, 150.0, 0.707))
    assert gain_10hz == pytest.approx(expected, rel=1e-5)


def test_fs_pulse_recovers_the_output_after_a_step(tmp_path, osdi):
    # a 30 mV step on inp at 1 ms rails the output at setting 1000; a 5 ms pulse on fs through
    # 10 kohm brings it back, and without the pulse it stays at the rail
    body = """vin inp vref pwl(0 0 1m 0 1.001m 30m)
vinn inn vref 0
vfs fs_drive 0 pwl(0 0 1m 0 1.001m {level} 6m {level} 6.001m 0)
rfs fs_drive fs 10k
nbodia vdd 0 inp inn vref ibias 0 0 vdd fs out bodia_fit"""
    control = """tran 10u 20m
meas tran before find v(out) at=0.9m
meas tran high max v(out) from=8m to=20m
meas tran low min v(out) from=8m to=20m
print before
print high
print low"""
    settled, log = run_model(tmp_path, osdi, body.replace("{level}", "1.8"), control)
    assert len(settled) == 3, log
    assert settled[0] == pytest.approx(0.75, abs=1e-3)
    assert max(abs(value - 0.75) for value in settled[1:]) < 5e-3
    idle, log = run_model(tmp_path, osdi, body.replace("{level}", "0"), control)
    assert len(idle) == 3, log
    # the low-pass inverts, so the output rails high
    assert idle[2] > 1.3
