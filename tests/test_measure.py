import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bodia import measure, post

ROOT = Path(__file__).resolve().parents[1]


def test_white_noise_integrates_to_root_bandwidth():
    freq = np.logspace(np.log10(0.5), 2, 2001)
    density = np.full_like(freq, 10e-9)
    rms = measure.integrated_noise(freq, density, 0.5, 100.0)
    assert rms == pytest.approx(10e-9 * math.sqrt(99.5), rel=1e-6)


def test_flicker_noise_integrates_to_log_ratio():
    freq = np.logspace(-1, 3, 8001)
    density = np.sqrt(1e-14 / freq)
    rms = measure.integrated_noise(freq, density, 0.5, 100.0)
    assert rms == pytest.approx(math.sqrt(1e-14 * math.log(200)), rel=1e-3)


def test_noise_band_outside_spectrum_fails():
    freq = np.logspace(0, 2, 50)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, np.ones_like(freq), 0.5, 100.0)


def test_noise_band_edges_between_sweep_points():
    freq = np.logspace(-1, 3, 201)
    density = np.full_like(freq, 20e-9)
    rms = measure.integrated_noise(freq, density, 0.5, 100.0)
    assert rms == pytest.approx(20e-9 * math.sqrt(99.5), rel=1e-9)


def test_noise_falling_frequencies_fail():
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise([100.0, 0.5], [1.0, 1.0], 0.5, 100.0)


def test_rejection_sign_follows_order():
    assert measure.rejection_db(1000, 0.1) == pytest.approx(80.0)
    assert measure.rejection_db(0.1, 1000) == pytest.approx(-80.0)
    assert measure.rejection_db(complex(0, -1000), complex(0.06, 0.08)) == pytest.approx(80.0)


def test_rejection_of_zero_fails():
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(1000, 0)


def _waveform(parts, length=1.2, step=1e-4, jitter=True):
    time = np.arange(0, length, step)
    if jitter:
        time = time + 0.3 * step * np.sin(17 * time)
    value = 0.75 + sum(amplitude * np.sin(2 * np.pi * freq * time + phase) for freq, amplitude, phase in parts)
    return time, value


def test_tone_amplitude_ignores_interference_and_offset():
    time, value = _waveform([(10, 0.5, 0.3), (60, 0.2, 1.0)])
    assert measure.tone_amplitude(time, value, 10.0, 3) == pytest.approx(0.5, rel=1e-3)


def test_thd_of_known_harmonics():
    time, value = _waveform([(10, 0.5, 0.0), (20, 0.005, 0.4)])
    assert measure.thd_db(time, value, 10.0, 3) == pytest.approx(-40.0, abs=0.05)
    time, value = _waveform([(10, 1.0, 0.0), (20, 1e-3, 0.0), (30, 1e-3, 1.0)])
    assert measure.thd_db(time, value, 10.0, 3) == pytest.approx(20 * math.log10(math.sqrt(2) * 1e-3), abs=0.05)


def test_thd_needs_whole_cycles():
    time, value = _waveform([(10, 0.5, 0.0)], length=0.2)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, 10.0, 3)


def test_worst_in_both_orders():
    assert measure.worst([1.5, 0.2], "max") == 1.5
    assert measure.worst([0.2, 1.5], "max") == 1.5
    assert measure.worst([71.0, 69.0], "min") == 69.0
    assert measure.worst([69.0, 71.0], "min") == 69.0
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")


def _post(bench, folder):
    return subprocess.run([sys.executable, "-m", "bodia.post", bench], cwd=ROOT, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def _figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def _ac_point(path, value):
    np.savetxt(path, [[60.0, value.real, value.imag]])


def test_post_cmrr_from_two_ac_runs(tmp_path):
    _ac_point(tmp_path / "diff.txt", 950 * complex(math.cos(0.3), math.sin(0.3)))
    _ac_point(tmp_path / "common.txt", complex(0.012, -0.016))
    result = _post("cmrr", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    assert figures["cmrr_db"] == pytest.approx(20 * math.log10(950 / 0.02), abs=1e-3)
    assert figures["acm_60hz"] == pytest.approx(0.02, rel=1e-6)


def test_post_cmrr_runs_swapped_reads_negative(tmp_path):
    _ac_point(tmp_path / "diff.txt", complex(0.02, 0.0))
    _ac_point(tmp_path / "common.txt", complex(-950.0, 0.0))
    result = _post("cmrr", tmp_path)
    assert result.returncode == 0, result.stderr
    assert _figures(result.stdout)["cmrr_db"] == pytest.approx(-20 * math.log10(950 / 0.02), abs=1e-3)


def test_post_cmrr_sweep_instead_of_point_fails(tmp_path):
    np.savetxt(tmp_path / "diff.txt", [[50.0, 900.0, 0.0], [60.0, 950.0, 0.0]])
    _ac_point(tmp_path / "common.txt", complex(0.02, 0.0))
    assert _post("cmrr", tmp_path).returncode == 1


def test_post_noise_in_microvolts(tmp_path):
    freq = np.logspace(np.log10(0.5), 2, 501)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([freq, np.full_like(freq, 100e-9)]))
    result = _post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert _figures(result.stdout)["in_uvrms"] == pytest.approx(0.1 * math.sqrt(99.5), rel=1e-4)


def test_post_settings_picks_worst(tmp_path):
    time = np.arange(0, 1.2, 1e-4)
    for nominal, error in zip((10, 50, 100, 500, 1000), (0.01, -0.03, 0.0, 0.005, 0.002)):
        source = 0.1 / nominal * np.sin(2 * np.pi * 10 * time)
        output = 0.75 + nominal * (1 + error) * source
        np.savetxt(tmp_path / f"tran_g{nominal}.txt", np.column_stack([time, source, time, output]))
    result = _post("tran_settings", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    assert figures["gain_err_pct"] == pytest.approx(3.0, rel=1e-3)
    assert figures["tone_gain_g50"] == pytest.approx(48.5, rel=1e-3)


def _tone(path, gain, harmonic=0.0):
    time = np.arange(0, 1.2, 1e-4)
    source = 0.1 / 1000 * np.sin(2 * np.pi * 10 * time)
    output = 0.75 + gain * source + harmonic * np.sin(2 * np.pi * 20 * time)
    np.savetxt(path, np.column_stack([time, source, time, output]))


@pytest.mark.parametrize("low_first", [True, False])
def test_post_tran_picks_gain_farthest_from_nominal(tmp_path, low_first):
    gains = (985.0, 1008.0) if low_first else (1008.0, 985.0)
    for sign, gain in zip(("pos", "neg"), gains):
        _tone(tmp_path / f"tran_{sign}.txt", gain)
    result = _post("tran", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    assert figures["tone_gain"] == pytest.approx(985.0, rel=1e-4)
    assert figures["tone_gain_neg"] == pytest.approx(gains[1], rel=1e-4)


def test_post_tran_needs_both_signs(tmp_path):
    _tone(tmp_path / "tran_pos.txt", 1000.0)
    assert _post("tran", tmp_path).returncode == 1


@pytest.mark.parametrize("worse", ["pos", "neg"])
def test_post_thd_picks_worse_sign(tmp_path, worse):
    time = np.arange(0, 1.2, 1e-4)
    for sign in ("pos", "neg"):
        second = 5e-3 if sign == worse else 5e-4
        value = 0.75 + 0.5 * np.sin(2 * np.pi * 10 * time) + second * np.sin(2 * np.pi * 20 * time)
        np.savetxt(tmp_path / f"thd_{sign}.txt", np.column_stack([time, value]))
    result = _post("thd", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    assert figures["thd_db"] == pytest.approx(20 * math.log10(0.01), abs=0.05)
    assert figures["thd_out_pos_vpp"] == pytest.approx(1.0, rel=1e-3)


def test_farthest_keeps_sign_of_deviation():
    assert measure.farthest([1019.0, 975.0], 1000.0) == 975.0
    assert measure.farthest([975.0, 1030.0], 1000.0) == 1030.0
    with pytest.raises(measure.MeasureError):
        measure.farthest([1000.0, float("nan")], 1000.0)


def _clipped_tone(gain, low, high, offset=0.75, lag=0.0):
    time = np.arange(0, 1.2, 1e-4)
    source = 0.8 / gain * np.sin(2 * np.pi * 10 * time)
    output = np.clip(offset + 0.8 * np.sin(2 * np.pi * 10 * time - lag), low, high)
    return time, source, output


def test_linear_range_finds_clip_levels():
    time, source, output = _clipped_tone(100, 0.3, 1.2)
    low, high = measure.linear_range(time, source, output, 10.0, 100, 0.75, 0.25, 0.01)
    assert low == pytest.approx(0.29, abs=0.005)
    assert high == pytest.approx(1.21, abs=0.005)


def test_linear_range_fits_gain_error_offset_and_lag():
    time, source, output = _clipped_tone(1000, 0.1, 1.4, offset=0.76, lag=0.1)
    output = 0.76 + 0.99 * (output - 0.76)
    low, high = measure.linear_range(time, source, output, 10.0, 1000, 0.76, 0.25, 0.01)
    assert low == pytest.approx(0.76 + 0.99 * (0.1 - 0.76) - 0.01, abs=0.005)
    assert high == pytest.approx(0.76 + 0.99 * (1.4 - 0.76) + 0.01, abs=0.005)


def test_linear_range_ends_where_the_output_first_leaves_the_sine():
    # beyond 0.45 V the output falls to the rail, where the sine meets it again
    time, source, output = _clipped_tone(10, 0.45, 1.5)
    line = 0.75 + 0.8 * np.sin(2 * np.pi * 10 * time)
    output = np.where(line < 0.45, 0.0, output)
    low, high = measure.linear_range(time, source, output, 10.0, 10, 0.75, 0.25, 0.01)
    assert low == pytest.approx(0.45, abs=0.005)
    assert high == pytest.approx(1.5, abs=0.015)


def test_linear_range_leaves_out_the_return_from_a_clip():
    # after each clip the output returns to the sine 30 mV off, decaying over 5 ms
    time, source, output = _clipped_tone(10, 0.45, 1.5)
    phase = np.mod(10 * time, 1.0)
    returning = (phase > 0.75) & (phase < 0.95)
    output = output - np.where(returning, 0.03 * np.exp(-(phase - 0.75) / 0.05), 0.0)
    low, high = measure.linear_range(time, source, output, 10.0, 10, 0.75, 0.25, 0.01)
    assert low == pytest.approx(0.44, abs=0.005)
    assert high == pytest.approx(1.5, abs=0.015)


def test_linear_range_without_a_linear_middle_fails():
    time, source, output = _clipped_tone(1000, 0.1, 1.4)
    with pytest.raises(measure.MeasureError):
        measure.linear_range(time, source, np.full_like(source, 1.5), 10.0, 1000, 0.75, 0.25, 0.01)


def test_linear_range_catches_a_factor_of_two_in_gain():
    time, source, output = _clipped_tone(100, 0.1, 1.4)
    with pytest.raises(measure.MeasureError):
        measure.linear_range(time, source, output, 10.0, 200, 0.75, 0.25, 0.01)


@pytest.mark.parametrize("narrow", ["pos", "neg"])
def test_post_range_takes_the_narrower_sign(tmp_path, narrow):
    for setting in (10, 50, 100, 500, 1000):
        for sign in ("pos", "neg"):
            high = 1.1 if sign == narrow else 1.3
            time, source, output = _clipped_tone(setting, 0.2, high)
            np.savetxt(tmp_path / f"range_{sign}_g{setting}.txt", np.column_stack([time, source, time, output]))
    result = _post("range", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    assert figures["high_g100"] == pytest.approx(1.11, abs=0.005)
    assert figures[f"high_{narrow}_g10"] == pytest.approx(1.11, abs=0.005)
    assert figures["low_g1000"] == pytest.approx(0.19, abs=0.005)


def test_post_range_at_one_setting_gives_its_excursion(tmp_path):
    for sign, low in (("pos", 0.4), ("neg", 0.3)):
        time, source, output = _clipped_tone(10, low, 1.3)
        np.savetxt(tmp_path / f"range_{sign}_g10.txt", np.column_stack([time, source, time, output]))
    result = subprocess.run([sys.executable, "-m", "bodia.post", "range"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RANGE_ONLY": "10", "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    assert "low_g50" not in figures
    assert figures["excursion_g10_v"] == pytest.approx(0.75 - 0.39, abs=0.005)


def test_post_range_missing_setting_fails(tmp_path):
    time, source, output = _clipped_tone(10, 0.2, 1.3)
    np.savetxt(tmp_path / "range_pos_g10.txt", np.column_stack([time, source, time, output]))
    assert _post("range", tmp_path).returncode == 1


def test_post_missing_file_fails(tmp_path):
    result = _post("thd", tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_post_garbled_file_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("0.5 1e-8\n1.0 nan\n100 1e-8\n")
    assert _post("noise", tmp_path).returncode == 1
    (tmp_path / "noise.txt").write_text("0.5 1e-8\n1.0\n100 1e-8\n")
    assert _post("noise", tmp_path).returncode == 1
    (tmp_path / "noise.txt").write_text("0.5 1e-8\n1.0 ten\n100 1e-8\n")
    assert _post("noise", tmp_path).returncode == 1


def test_post_unknown_bench_fails(tmp_path):
    assert _post("nothing", tmp_path).returncode == 2


def _raw(path, vectors, flags="real"):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_read_raw_by_name(tmp_path):
    _raw(tmp_path / "a.raw", {"frequency": [1.0, 10.0, 100.0], "onoise_spectrum": [3e-8, 2e-8, 1e-8]})
    vectors = measure.read_raw(tmp_path / "a.raw")
    assert list(vectors) == ["frequency", "onoise_spectrum"]
    assert vectors["onoise_spectrum"] == pytest.approx([3e-8, 2e-8, 1e-8])


def test_read_raw_garbled_fails(tmp_path):
    path = tmp_path / "a.raw"
    _raw(path, {"frequency": [1.0, 10.0], "onoise_spectrum": [3e-8, 2e-8]}, flags="complex")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)
    _raw(path, {"frequency": [1.0, 10.0], "onoise_spectrum": [3e-8, 2e-8]})
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)
    path.write_text(path.read_text().replace("Values:", "Data:"))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def test_band_power_of_flat_and_silent_densities():
    freq = np.logspace(-1, 3, 81)
    assert measure.band_power(freq, np.full_like(freq, 4e-16), 0.5, 100.0) == pytest.approx(4e-16 * 99.5, rel=1e-9)
    assert measure.band_power(freq, np.zeros_like(freq), 0.5, 100.0) == 0.0


def test_band_power_outside_spectrum_or_negative_fails():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError):
        measure.band_power(freq, np.ones_like(freq), 0.5, 100.0)
    freq = np.logspace(-1, 3, 41)
    power = np.ones_like(freq)
    power[5] = -1
    with pytest.raises(measure.MeasureError):
        measure.band_power(freq, power, 0.5, 100.0)


def test_noise_by_instance_drops_parts_and_sums_primitives():
    vectors = {
        "frequency": np.array([1.0, 10.0]),
        "onoise_spectrum": np.array([5e-8, 5e-8]),
        "onoise.m.xina.xa1.xminp.msky130_fd_pr__pfet_01v8_lvt": np.array([4e-8, 4e-8]),
        "onoise.m.xina.xa1.xminp.msky130_fd_pr__pfet_01v8_lvt.id": np.array([1e-8, 1e-8]),
        "onoise.m.xina.xa1.xminp.msky130_fd_pr__pfet_01v8_lvt.1overf": np.array([3e-8, 3e-8]),
        "onoise_r.xina.xnet.xrg.rbody": np.array([3e-8, 3e-8]),
        "onoise_r.xina.xnet.xrg.rbody_thermal": np.array([3e-8, 3e-8]),
        "onoise_r.xina.xnet.xrg.rhead": np.array([4e-8, 4e-8]),
    }
    density = measure.noise_by_instance(vectors)
    assert sorted(density) == ["xina.xa1.xminp", "xina.xnet.xrg"]
    assert density["xina.xa1.xminp"] == pytest.approx([4e-8, 4e-8])
    assert density["xina.xnet.xrg"] == pytest.approx([5e-8, 5e-8])
    with pytest.raises(measure.MeasureError):
        measure.noise_by_instance({"frequency": [1.0], "onoise_spectrum": [1.0]})


def test_span_around_finds_the_run_that_holds_the_point():
    x = np.arange(0.0, 1.01, 0.1)
    good = np.array([0, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1], dtype=bool)
    assert measure.span_around(x, good, 0.7) == pytest.approx((0.6, 1.0))
    assert measure.span_around(x, good, 0.2) == pytest.approx((0.1, 0.4))
    with pytest.raises(measure.MeasureError):
        measure.span_around(x, good, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.span_around(x, good, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.span_around(x[::-1], good, 0.7)


def _sweeps(folder, load_margin=0.03, a2_share=0.0):
    common = np.arange(0.0, 1.8001, 0.005)
    margins = {"pair": common - 0.05, "tail": 1.2 - common, "sink": np.full_like(common, 0.1),
               "ncas": 1.1 - common, "pcas": np.full_like(common, 0.3), "load": np.full_like(common, load_margin)}
    follow = np.where(common < 1.15, 1e-5, 0.1)
    columns = [common, follow]
    for margin in margins.values():
        columns += [common, margin]
    np.savetxt(folder / "sweep.txt", np.column_stack(columns))
    freq = np.logspace(-1, 3, 81)
    parts = {"xina.xa1.xminp": 4.0, "xina.xa1.xminn": 4.0, "xina.xa1.xmsink1": 2.0, "xina.xa1.xmsink2": 2.0,
             "xina.xa1.xmtail": 1.0, "xina.xa1.xmncas1": 0.5, "xina.xnet.xrg": 6.5}
    vectors = {"frequency": freq, "inoise_spectrum": np.full_like(freq, 2e-8 / 3), "onoise_spectrum": np.full_like(freq, 1e-8 * (20 + a2_share) ** 0.5)}
    for instance, power in parts.items():
        vectors[f"onoise.m.{instance}.mmodel" if ".xnet." not in instance else f"onoise_r.{instance}.rbody"] = np.full_like(freq, 1e-8 * power ** 0.5)
    _raw(folder / "noise.raw", vectors)


def test_post_opamp_sweeps_range_and_shares(tmp_path):
    _sweeps(tmp_path)
    result = _post("opamp_sweeps", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    assert figures["cm_low_v"] == pytest.approx(0.05)
    assert figures["cm_high_v"] == pytest.approx(1.1)
    assert figures["tail_high_v"] == pytest.approx(1.2)
    assert figures["follow_high_v"] == pytest.approx(1.145)
    assert figures["a1_share_pct"] == pytest.approx(67.5)
    assert figures["a1_xminp_pct"] == pytest.approx(20.0)
    assert "a1_xmncas1_pct" not in figures
    assert list(figures).index("a1_xmtail_pct") == len(figures) - 1


def test_post_opamp_sweeps_pair_out_at_vref_fails(tmp_path):
    _sweeps(tmp_path, load_margin=-0.01)
    result = _post("opamp_sweeps", tmp_path)
    assert result.returncode == 1
    assert "cm_low_v" in result.stderr and "load" in result.stderr
    figures = _figures(result.stdout)
    assert "cm_low_v" not in figures
    assert figures["load_margin_vref_v"] == pytest.approx(-0.01)
    assert figures["a1_xminp_pct"] == pytest.approx(20.0)


def test_post_opamp_sweeps_noise_that_does_not_add_up_fails(tmp_path):
    _sweeps(tmp_path, a2_share=5.0)
    result = _post("opamp_sweeps", tmp_path)
    assert result.returncode == 1
    assert "adds up" in result.stderr


def _linear(delta, conductance):
    return conductance * np.asarray(delta)


def test_stack_drop_of_linear_devices():
    # two pairs of 1e-14 S devices, 1e-17 A per well: the upstream device of pair 0 carries both wells,
    # the downstream device of pair 0 and the upstream one of pair 1 carry one, the last carries none
    delta = np.linspace(-0.03, 0.03, 61)
    device = _linear(delta, 1e-14)
    drop = measure.stack_drop(delta, [device, device], [device, device], [1e-17, 1e-17])
    assert drop == pytest.approx((2e-17 + 1e-17 + 1e-17) / 1e-14)


def test_stack_drop_carries_the_open_end_current_through_every_device():
    # one pair of 1e-14 S devices with no well current and 1e-17 A leaving the open end
    delta = np.linspace(-0.03, 0.03, 61)
    device = _linear(delta, 1e-14)
    drop = measure.stack_drop(delta, [device], [device], [0.0], open_current=1e-17)
    assert drop == pytest.approx(2 * 1e-17 / 1e-14)
    # with 1e-17 A into the well as well, the upstream device carries both and the downstream one
    # the open end's current alone
    drop = measure.stack_drop(delta, [device], [device], [1e-17], open_current=1e-17)
    assert drop == pytest.approx((2e-17 + 1e-17) / 1e-14)


def test_stack_drop_with_descending_sweep():
    delta = np.linspace(0.03, -0.03, 61)
    device = _linear(delta, 2e-14)
    assert measure.stack_drop(delta, [device], [device], [2e-17]) == pytest.approx(1e-3)


def test_stack_drop_beyond_the_sweep_fails():
    delta = np.linspace(-0.03, 0.03, 61)
    device = _linear(delta, 1e-14)
    with pytest.raises(measure.MeasureError):
        measure.stack_drop(delta, [device], [device], [1e-15])


def test_stack_drop_of_a_falling_curve_fails():
    delta = np.linspace(-0.03, 0.03, 61)
    device = _linear(delta, 1e-14)
    with pytest.raises(measure.MeasureError):
        measure.stack_drop(delta, [-device], [device], [1e-17])


def _dc_bound_case(folder, sense_scale=1.0, vos=1e-4, well=1e-17, drop_well=None, switch_sense=0.0, switch_ref=0.0, gate_drain=0.4):
    """Held-node sweeps of two stacks of linear 1e-14 S devices, wells of well A each, and the open
    switches' currents into p and m."""
    pairs = 16
    vd = 0.725
    sweep = np.linspace(0.695, 0.755, 61)
    delta = vd - sweep
    for parity in ("odd", "even"):
        vectors = {"v(v-sweep)": sweep, "v(d)": np.full_like(sweep, vd)}
        for stack, scale, end, outer, open_end in (("s", sense_scale, "tap", "s", "sp"), ("r", 1.0, "rv", "r", "rm")):
            nodes = [end] + [f"{outer}{k}" for k in range(1, pairs)] + [open_end]
            for index, node in enumerate(nodes):
                # a node's ammeter reads the device of this parity's pairs on it: the upstream one of
                # pair index or the downstream one of pair index - 1 (odd pairs have even indices)
                active = any(0 <= pair < pairs and (pair % 2 == 0) == (parity == "odd") for pair in (index, index - 1))
                current = 1e-14 * scale * delta if active else 0 * delta
                vectors[f"i(v{node})"] = -current + 3e-19
        _raw(folder / f"{parity}.raw", vectors)
    wells = {f"i(@d.xnet.d{stack}{k}w[id])": [-(drop_well if drop_well is not None and stack == "s" else well)]
             for stack in "sr" for k in range(1, pairs + 1)}
    wells.update({"i(vsp)": [2e-19], "i(vrm)": [-1e-19]})
    _raw(folder / "wells.raw", wells)
    _raw(folder / "switches.raw", {"i(vsp)": [2e-19 + switch_sense], "i(vrm)": [-1e-19 + switch_ref],
                                   "v(pp)": [0.0], "v(xnet.gate_in)": [gate_drain]})
    for sign in ("pos", "neg"):
        np.savetxt(folder / f"vos_{sign}.txt", [[1.71, vos]])


def test_post_dc_bound_equal_stacks_give_ten_times_the_offset(tmp_path):
    _dc_bound_case(tmp_path)
    result = _post("dc_bound", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    # sum over 16 pairs of (k wells upstream + k - 1 downstream) / G = 256 wells / G
    assert figures["drop_sense_v"] == pytest.approx(256 * 1e-17 / 1e-14, rel=1e-3)
    assert figures["drop_ref_v"] == pytest.approx(figures["drop_sense_v"])
    assert figures["out_dev_v"] == pytest.approx(10 * 1e-4, rel=1e-3)


def test_post_dc_bound_weaker_sense_stack_moves_the_output(tmp_path):
    _dc_bound_case(tmp_path, sense_scale=0.5, vos=0.0, well=1e-18)
    figures = _figures(_post("dc_bound", tmp_path).stdout)
    assert figures["drop_sense_v"] == pytest.approx(2 * figures["drop_ref_v"], rel=1e-3)
    assert figures["out_dev_v"] == pytest.approx(10 * figures["drop_ref_v"], rel=1e-3)


def test_post_dc_bound_equal_switch_leakage_cancels(tmp_path):
    _dc_bound_case(tmp_path, switch_sense=1e-18, switch_ref=1e-18)
    figures = _figures(_post("dc_bound", tmp_path).stdout)
    assert figures["switch_sense_fa"] == pytest.approx(1e-3, rel=1e-6)
    # the current into p runs back through all 32 devices, against the wells
    assert figures["drop_sense_v"] == pytest.approx((256 * 1e-17 - 32 * 1e-18) / 1e-14, rel=1e-3)
    assert figures["out_dev_v"] == pytest.approx(10 * 1e-4, rel=1e-3)


def test_post_dc_bound_switch_leakage_on_one_side_moves_the_output(tmp_path):
    _dc_bound_case(tmp_path, vos=0.0, switch_sense=1e-18)
    figures = _figures(_post("dc_bound", tmp_path).stdout)
    assert figures["out_dev_v"] == pytest.approx(10 * 32 * 1e-18 / 1e-14, rel=1e-3)


def test_post_dc_bound_adds_the_gidl_bound(tmp_path):
    _dc_bound_case(tmp_path, vos=0.0, gate_drain=0.55)
    figures = _figures(_post("dc_bound", tmp_path).stdout)
    gidl = post.gidl_bound(0.55)
    assert figures["gidl_bound_a"] == pytest.approx(gidl, rel=1e-5)
    assert figures["out_dev_v"] == pytest.approx(10 * 32 * gidl / 1e-14, rel=1e-3)


def test_gidl_bound_from_the_regular_card():
    # ss card at 1.05 V, doubled: 2 * 1.224e-9 * 0.360e-6 * 7.486e7 * exp(-0.835e9 / 7.486e7)
    assert post.gidl_bound(1.05) == pytest.approx(0.945e-12, rel=0.01)
    assert post.gidl_bound(0.4) < 1e-22
    assert post.gidl_bound(0.05) == 0.0


@pytest.mark.parametrize("missing", ["switches.raw", "wells.raw"])
def test_post_dc_bound_missing_file_fails(tmp_path, missing):
    _dc_bound_case(tmp_path)
    (tmp_path / missing).unlink()
    result = _post("dc_bound", tmp_path)
    assert result.returncode == 1
    assert missing in result.stderr


def test_post_dc_bound_well_gaining_current_fails(tmp_path):
    _dc_bound_case(tmp_path, drop_well=-1e-17)
    result = _post("dc_bound", tmp_path)
    assert result.returncode == 1
