import json
import math

import numpy as np
import pytest

from bodia import measure, record

RATE = 1000.0
VREF = 0.75
GAIN = 1000.0


def _tone_in_white(amplitude, sigma, duration=210.0, seed=7):
    time = np.arange(int(duration * RATE) + 1) / RATE
    noise = np.random.default_rng(seed).normal(0.0, sigma, time.size)
    signal = amplitude * np.sin(2 * np.pi * 10.0 * time + 0.4) + noise
    return time, VREF + GAIN * signal


def _expected_snr_db(amplitude, sigma):
    # white noise of variance sigma**2 spreads evenly up to rate / 2, and the band is 5 Hz wide
    return 10 * math.log10(0.5 * amplitude ** 2 / (sigma ** 2 * 5.0 / (RATE / 2)))


# 200 s window: 1000 bins in the band, so the noise power is good to about 3 percent (0.14 dB)
SNR_TOLERANCE_DB = 0.5


def test_known_tone_in_white_noise_gives_its_snr():
    time, output = _tone_in_white(5e-6, 3e-6)
    figures = record.alpha_snr(time, output, VREF, GAIN, window=(10.0, 210.0))
    assert figures["snr_db"] == pytest.approx(_expected_snr_db(5e-6, 3e-6), abs=SNR_TOLERANCE_DB)
    assert figures["tone_v"] == pytest.approx(5e-6, rel=0.01)


def test_doubled_tone_moves_the_snr_by_six_db():
    expected = _expected_snr_db(5e-6, 3e-6)
    single = record.alpha_snr(*_tone_in_white(5e-6, 3e-6), VREF, GAIN, window=(10.0, 210.0))
    double = record.alpha_snr(*_tone_in_white(10e-6, 3e-6), VREF, GAIN, window=(10.0, 210.0))
    assert double["snr_db"] - single["snr_db"] == pytest.approx(20 * math.log10(2), abs=0.2)
    assert abs(double["snr_db"] - expected) > SNR_TOLERANCE_DB


def test_gain_refers_the_output_to_the_input():
    time, output = _tone_in_white(5e-6, 3e-6)
    figures = record.alpha_snr(time, output, VREF, 2 * GAIN, window=(10.0, 210.0))
    assert figures["tone_v"] == pytest.approx(2.5e-6, rel=0.01)


def _band_density(sequence, low, high):
    freq = np.fft.rfftfreq(sequence.size, 1 / RATE)
    power = 2 * np.abs(np.fft.rfft(sequence)) ** 2 / sequence.size ** 2
    inside = (freq >= low) & (freq < high)
    return np.sum(power[inside])


def _model_power(white, corner, low, high):
    return white ** 2 * ((high - low) + corner * math.log(high / low))


@pytest.mark.parametrize("low, high, tolerance", [
    # 1/f part, 4000 bins: about 2 percent
    (0.5, 2.5, 0.08),
    # white part, 120000 bins: about 0.3 percent
    (100.0, 400.0, 0.02),
    # the record's noise figure band
    (0.5, 100.0, 0.03),
])
def test_noise_sequence_has_the_requested_density(low, high, tolerance):
    sequence = record.noise_sequence(130e-9, 2.0, RATE, 2000.0, seed=11)
    measured = _band_density(sequence, low, high)
    assert measured == pytest.approx(_model_power(130e-9, 2.0, low, high), rel=tolerance)


def test_noise_sequence_repeats_for_its_seed():
    first = record.noise_sequence(130e-9, 2.0, RATE, 30.0, seed=5)
    again = record.noise_sequence(130e-9, 2.0, RATE, 30.0, seed=5)
    other = record.noise_sequence(130e-9, 2.0, RATE, 30.0, seed=6)
    assert first.size == 30000
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


@pytest.mark.parametrize("white, corner", [(0.0, 2.0), (-1e-7, 2.0), (1e-7, -1.0), (float("nan"), 2.0)])
def test_noise_sequence_refuses_a_bad_density(white, corner):
    with pytest.raises(measure.MeasureError):
        record.noise_sequence(white, corner, RATE, 30.0, seed=1)


def _write_record(path, rows):
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def _rows(time):
    return [[f"{t:.6e}", "0.75", f"{t:.6e}", "0.75", f"{t:.6e}", "0.76", f"{t:.6e}", "0.76"] for t in time]


def test_missing_record_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        record.read_record(tmp_path / "record.txt")


def test_non_numeric_column_raises(tmp_path):
    rows = _rows(np.arange(10) / RATE)
    rows[4][1] = "nan?"
    _write_record(tmp_path / "record.txt", rows)
    with pytest.raises(measure.MeasureError):
        record.read_record(tmp_path / "record.txt")


def test_missing_column_raises(tmp_path):
    rows = _rows(np.arange(10) / RATE)
    rows[3] = rows[3][:6]
    _write_record(tmp_path / "record.txt", rows)
    with pytest.raises(measure.MeasureError):
        record.read_record(tmp_path / "record.txt")


def test_short_record_raises(tmp_path):
    _write_record(tmp_path / "record.txt", _rows(np.arange(12001) / RATE))
    time, output, vref, _ = record.read_record(tmp_path / "record.txt")
    with pytest.raises(measure.MeasureError):
        record.alpha_snr(time, output, vref, GAIN)


def test_window_of_part_seconds_raises():
    time, output = _tone_in_white(5e-6, 3e-6, duration=31.0)
    with pytest.raises(measure.MeasureError):
        record.alpha_snr(time, output, VREF, GAIN, window=(6.0, 29.5))


# recovery after the pop

POP = 15.0


def _decay(step, tau, start=POP, stop=POP + 0.1, rate=1e5):
    time = np.concatenate([[0.0, start - 1e-3], start + np.arange(int(round((stop - start) * rate)) + 1) / rate])
    output = np.full(time.size, VREF)
    after = time >= start
    output[after] += step * np.exp(-(time[after] - start) / tau)
    return time, output


def _recovery(*args):
    return record.recovery(*args)["recovery_s"]


def test_recovery_of_a_known_decay():
    # 1 V decaying with 2 ms comes within 0.25 V after 2 ms ln 4
    time, output = _decay(1.0, 2e-3)
    assert _recovery(time, output, VREF, POP) == pytest.approx(2e-3 * math.log(4), rel=1e-4)
    # a negative step the same
    time, output = _decay(-1.0, 2e-3)
    assert _recovery(time, output, VREF, POP) == pytest.approx(2e-3 * math.log(4), rel=1e-4)


def test_doubled_time_constant_doubles_the_recovery():
    single = _recovery(*_decay(1.0, 2e-3), VREF, POP)
    double = _recovery(*_decay(1.0, 4e-3), VREF, POP)
    assert double / single == pytest.approx(2.0, rel=1e-4)


def test_recovery_counts_from_the_last_excursion():
    # out of the band until 1 ms, back in, out again from 2 ms to 3 ms
    time = POP + np.arange(1001) * 1e-5
    error = np.where((time < POP + 1e-3) | ((time > POP + 2e-3) & (time < POP + 3e-3)), 0.5, 0.1)
    assert _recovery(time, VREF + error, VREF, POP) == pytest.approx(3e-3, abs=2e-5)


def test_recovery_follows_vref():
    time, output = _decay(1.0, 2e-3)
    vref = np.full(time.size, 0.9)
    assert _recovery(time, output + 0.15, vref, POP) == pytest.approx(2e-3 * math.log(4), rel=1e-4)


def test_peak_of_a_known_decay():
    figures = record.recovery(*_decay(-1.0, 2e-3), VREF, POP)
    assert figures["peak_v"] == pytest.approx(-1.0)
    assert figures["peak_s"] == pytest.approx(0.0, abs=1e-12)


def test_output_that_stays_in_the_band_recovers_at_once():
    # a sine of 0.2 V peak, its top 1.25 ms after the pop
    time = POP - 1e-3 + np.arange(20001) * 1e-5
    output = VREF + 0.2 * np.sin(2 * np.pi * 200 * (time - POP))
    figures = record.recovery(time, output, VREF, POP)
    assert figures["recovery_s"] == 0.0
    assert figures["peak_v"] == pytest.approx(0.2, rel=1e-6)
    assert figures["peak_s"] == pytest.approx(1.25e-3, abs=1e-5)


def test_recovery_refuses_a_record_that_cannot_give_one():
    time, output = _decay(1.0, 2e-3)
    # still outside the band at the end
    with pytest.raises(measure.MeasureError):
        _recovery(*_decay(1.0, 1.0), VREF, POP)
    # a pop outside the record
    with pytest.raises(measure.MeasureError):
        _recovery(time, output, VREF, time[-1] + 1)
    # garbled samples
    holed = output.copy()
    holed[50] = np.nan
    with pytest.raises(measure.MeasureError):
        _recovery(time, holed, VREF, POP)
    with pytest.raises(measure.MeasureError):
        _recovery(time[::-1], output[::-1], VREF, POP)
    with pytest.raises(measure.MeasureError):
        _recovery(time[:-1], output, VREF, POP)


@pytest.mark.parametrize("start, window", [(15.0031, (15.0031, 29.0031)), (16.5, (16.5, 28.5)), (28.0, (28.0, 30.0))])
def test_window_after_recovery_holds_even_seconds(start, window):
    assert record.window_after(start, 30.0) == pytest.approx(window)


def test_window_after_a_late_recovery_raises():
    with pytest.raises(measure.MeasureError):
        record.window_after(28.5, 30.0)
    with pytest.raises(measure.MeasureError):
        record.window_after(float("nan"), 30.0)


def _write_trace(path, time, output):
    path.write_text("".join(f"{t:.9e} {v:.9e} {t:.9e} 0.75\n" for t, v in zip(time, output)))


def test_trace_reads_back(tmp_path):
    time, output = _decay(1.0, 2e-3)
    _write_trace(tmp_path / "trace.txt", time, output)
    read_time, read_output, read_vref = record.read_trace(tmp_path / "trace.txt")
    assert np.allclose(read_time, time, rtol=1e-8) and np.allclose(read_output, output, rtol=1e-8)
    assert np.all(read_vref == 0.75)
    assert _recovery(read_time, read_output, read_vref, POP) == pytest.approx(2e-3 * math.log(4), rel=1e-4)


def test_trace_keeps_the_last_sample_of_a_repeated_time(tmp_path):
    (tmp_path / "trace.txt").write_text("1.0 0.70 1.0 0.75\n2.0 0.71 2.0 0.75\n2.0 0.72 2.0 0.75\n3.0 0.73 3.0 0.75\n")
    time, output, _ = record.read_trace(tmp_path / "trace.txt")
    assert list(time) == [1.0, 2.0, 3.0]
    assert list(output) == [0.70, 0.72, 0.73]


def test_missing_or_garbled_trace_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        record.read_trace(tmp_path / "trace.txt")
    time, output = _decay(1.0, 2e-3)
    _write_trace(tmp_path / "trace.txt", time, output)
    lines = (tmp_path / "trace.txt").read_text().splitlines()
    for broken in (lines[:5] + ["1.5e1 oops 1.5e1 0.75"] + lines[5:],
                   lines[:5] + [" ".join(lines[5].split()[:3])] + lines[6:],
                   lines[:5] + [lines[7]] + lines[5:]):
        (tmp_path / "trace.txt").write_text("\n".join(broken) + "\n")
        with pytest.raises(measure.MeasureError):
            record.read_trace(tmp_path / "trace.txt")


PARAMETERS = {"gina": 9.9975, "gpga_100": 99.992, "glpf": 1.0, "en_white_v": 6.86e-8, "fc_flicker_hz": 49.2}


def test_fit_gives_the_noise_and_the_passband_gain(tmp_path):
    (tmp_path / "bodia_fit.json").write_text(json.dumps({"parameters": PARAMETERS}))
    values = record.read_parameters(tmp_path / "bodia_fit.json")
    assert values["en_white_v"] == 6.86e-8
    assert values["fc_flicker_hz"] == 49.2
    assert values["passband_gain"] == pytest.approx(9.9975 * 99.992)


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps(PARAMETERS),
    json.dumps({"parameters": {**PARAMETERS, "fc_flicker_hz": None}}),
    json.dumps({"parameters": {**PARAMETERS, "gina": "9.9975"}}),
    json.dumps({"parameters": {key: value for key, value in PARAMETERS.items() if key != "en_white_v"}}),
])
def test_garbled_parameters_raise(tmp_path, text):
    (tmp_path / "bodia_fit.json").write_text(text)
    with pytest.raises(measure.MeasureError):
        record.read_parameters(tmp_path / "bodia_fit.json")


def test_missing_parameters_raise(tmp_path):
    with pytest.raises(measure.MeasureError):
        record.read_parameters(tmp_path / "bodia_fit.json")


def _run_folder(folder, card=".model bodia_fit bodia_model (\n+ gina=10\n+ )\n"):
    (folder / "bodia_fit.json").write_text(json.dumps({"osdi": "bodia.osdi", "card": "bodia_fit.spice", "parameters": PARAMETERS}))
    (folder / "bodia_fit.spice").write_text(card)
    (folder / "bodia.osdi").write_bytes(b"\x7fELF")
    return folder


def test_run_folder_gives_the_model_files(tmp_path):
    files = record.model_files(_run_folder(tmp_path))
    assert files["osdi"] == tmp_path.resolve() / "bodia.osdi"
    assert files["card"] == tmp_path.resolve() / "bodia_fit.spice"


def test_run_folder_without_the_compiled_model_raises(tmp_path):
    (_run_folder(tmp_path) / "bodia.osdi").unlink()
    with pytest.raises(measure.MeasureError):
        record.model_files(tmp_path)


def test_run_folder_with_another_card_raises(tmp_path):
    _run_folder(tmp_path, card=".model other bodia_model ()\n")
    with pytest.raises(measure.MeasureError):
        record.model_files(tmp_path)


def test_empty_run_folder_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        record.model_files(tmp_path)


@pytest.mark.parametrize("text, view", [
    ("* The cells of bench model\n* ina, extracted by the project\n* ina\n.subckt ina vdd vss inp inn ref out pbias nbias pcas ncas\n", "extracted"),
    (".include /work/main/build/extracted/ina_merged.spice\n", "extracted"),
    ("* ina\n.subckt ina vdd vss inp inn ref out pbias nbias pcas ncas\n", "schematic"),
])
def test_ina_view_from_the_cells_of_a_run(tmp_path, text, view):
    (tmp_path / "cells.spice").write_text(text)
    assert record.ina_view(tmp_path) == view


def test_cell_view_tells_each_block_apart(tmp_path):
    (tmp_path / "cells.spice").write_text("* ina, extracted by the project\n.subckt ina a b\n.ends\n"
                                          "* pga\n.subckt pga a b\n.ends\n")
    assert record.cell_view(tmp_path, "ina") == "extracted"
    assert record.cell_view(tmp_path, "pga") == "schematic"
    with pytest.raises(measure.MeasureError):
        record.cell_view(tmp_path, "lpf")


def test_ina_view_without_an_ina_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        record.ina_view(tmp_path)
    (tmp_path / "cells.spice").write_text("* bias\n.subckt bias vdd vss ibias pbias nbias pcas ncas\n")
    with pytest.raises(measure.MeasureError):
        record.ina_view(tmp_path)
