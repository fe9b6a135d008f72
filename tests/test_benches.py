import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("settle", ROOT / "benches" / "settle.py")
settle = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settle)

SETTLED = ("ac", "noise", "psrr", "cmrr", "dc", "stability")
FAST_LOOP = ("fs_loop",)
HELD = ("tran", "tran_settings", "thd", "supply", "range", "model/chain")
PINNED = ("pinned", "pinned_cmrr")


@pytest.mark.parametrize("bench", SETTLED + HELD + PINNED + FAST_LOOP)
def test_deck_carries_current_servo_blocks(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert text.count("* begin settle") == (2 if bench in SETTLED else 1)
    assert text.count("* begin held") == (1 if bench in HELD + FAST_LOOP else 0)
    assert text.count("* begin pinned") == (1 if bench in PINNED else 0)
    assert settle.fill(text) == text


@pytest.mark.parametrize("bench", SETTLED + HELD + PINNED)
def test_deck_drives_fast_settle_from_the_pin(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert "fs_len={settle_fs}" in text or "settle_fs" in text.split(".control")[0]


def test_settle_block_follows_the_chain_name():
    deck = "title\n* begin settle top\n* end settle\n.control\n  * begin settle x1\n  * end settle\n.endc\n"
    filled = settle.fill(deck)
    assert "bsettle_p xservo.p 0" in filled
    assert "  save out x1.xdut.ref x1.xdut.xservo.p x1.xdut.xservo.m x1.vref" in filled


def test_held_block_stops_before_the_release():
    deck = "title\n.control\n* begin held x1\n* end held\n.endc\n"
    filled = settle.fill(deck)
    assert "alterparam settle_ru = 0" in filled
    assert "optran 1 1 1 10u 10m 0" in filled
    assert "tran 1u" not in filled


def test_pinned_block_holds_the_fast_settled_state():
    deck = "title\n.control\n* begin pinned x1\n* end pinned\n.endc\n"
    filled = settle.fill(deck)
    assert filled.index("tran 10u $settle_stop") < filled.index("alterparam settle_ru = $settle_ru")
    assert "let settle_pu = (v(x1.xdut.xservo.p)[settle_last] - settle_vref) * 1e6" in filled


@pytest.mark.parametrize("bench", SETTLED + HELD + PINNED + FAST_LOOP)
def test_only_held_and_pinned_decks_hold_the_stacks_inner_nodes(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    pins = [line for line in text.splitlines() if line.startswith("bpin_")]
    held = bench in HELD + PINNED + FAST_LOOP
    # 16 well nodes and 15 joins in each of the two stacks
    assert len(pins) == (62 if held else 0)
    assert ("alterparam settle_pin = 1" in text) == held


def test_stack_pins_step_evenly_from_vref_to_p_and_m():
    pins = settle.stack_pins()
    assert "bpin_s15 {net}.s15 0" in pins
    assert "({{vref + settle_pu*1e-6*15/16}})" in pins
    assert "bpin_r_mid1 {net}.r_mid1 0" in pins
    assert "({{vref + settle_mu*1e-6*1/32}})" in pins
    assert "bpin_s16" not in pins and "bpin_r16" not in pins


def test_stack_pins_name_nodes_of_the_servo_cell():
    cell = (ROOT / "cells" / "servo_net.spice").read_text().split()
    pinned = re.findall(r"^bpin_(\w+) ", settle.stack_pins(), re.M)
    assert pinned and all(node in cell for node in pinned)
    # the stacks' ends are p, m, tap and vref, which the pins leave alone
    assert f"s{settle.STACK_PAIRS}" not in cell and f"r{settle.STACK_PAIRS}" not in cell


def test_settle_block_without_end_fails():
    with pytest.raises(ValueError):
        settle.fill("title\n* begin settle x1\n.end\n")


def _ina_margins(tmp_path, r4="20k"):
    """Runs the stability bench's INA section on two-pole op-amps (A0 1e5, poles 10 Hz and 577 kHz)."""
    text = (ROOT / "benches" / "stability.sp").read_text()
    start = text.index("  * INA loops from its ports")
    end = text.index("  * the other loops at setting 1000")
    deck = f"""two-pole INA through the stability bench's port measure
.subckt amp inp inn out
g1 0 n1 inp inn 1m
r1 n1 0 1e8
c1 n1 0 {{1 / (6.283185307179586 * 10 * 1e8)}}
e2 n2a 0 n1 0 1
r2 n2a n2 1k
c2 n2 0 {{1 / (6.283185307179586 * 577e3 * 1e3)}}
e3 out 0 n2 0 1
.ends
.subckt ina inp inn ref out
xa1 inp f1 o1 amp
xa2 inn f2 o2 amp
xa3 p m out amp
rf1 o1 f1 20k
rg f1 f2 10k
rf2 f2 o2 20k
r1 o1 m 10k
r2 m out 20k
r3 o2 p 10k
r4 p ref {r4}
.ends
vinn inn_s inn dc 0 ac 0
rn inn_s 0 1k
vinp inp 0 0
vinjs 0 ref dc 0 ac 0
xina inp inn ref ina_out ina
.control
set pm_min = 1000
set setting = 1000
{text[start:end]}echo "pm_min_deg = $pm_min"
.endc
.end
"""
    (tmp_path / "ina.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ina.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+_deg) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}, result.stdout


def _two_pole_margin(beta):
    freq = np.logspace(3, 8, 500001)
    gain = beta * 1e5 / ((1 + 1j * freq / 10) * (1 + 1j * freq / 577e3))
    crossing = np.argmin(abs(abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[crossing]))


def test_ina_port_measure_gives_two_pole_margins(tmp_path):
    figures, log = _ina_margins(tmp_path)
    assert figures["pm_a3_deg"] == pytest.approx(_two_pole_margin(1 / 3), abs=0.05), log
    assert figures["pm_a12_dm_deg"] == pytest.approx(_two_pole_margin(1 / 5), abs=0.05), log
    assert figures["pm_min_deg"] == figures["pm_a3_deg"]


def test_ina_port_measure_refuses_a_wrong_gain(tmp_path):
    figures, log = _ina_margins(tmp_path, r4="25k")
    assert "Error: INA response for a3" in log
    assert "pm_min_deg" not in figures


def _opamp_margin(tmp_path, gain="1e5"):
    """Runs the stability bench's op-amp loop section on a two-pole follower with input capacitance."""
    text = (ROOT / "benches" / "stability.sp").read_text()
    start = text.index("  * the other loops at setting 1000")
    end = text.index('echo "pm_min_deg = $pm_min"')
    deck = f"""two-pole follower through the stability bench's op-amp loop measure
.subckt pga in vref out
g1 0 n1 in fb 1m
r1 n1 0 {{{gain} / 1m}}
c1 n1 0 {{1m / {gain} / (6.283185307179586 * 10)}}
e2 n2a 0 n1 0 1
r2 n2a n2 1k
c2 n2 0 {{1 / (6.283185307179586 * 2e6 * 1e3)}}
e3 n3 0 n2 0 1
rout n3 out 10
cin in fb 4p
rf out fb 10k
cfb fb 0 2p
.ends
vref vref 0 0
rin ina_out 0 1
xpga ina_out vref pga_out pga
iamp_pga_p 0 ina_out dc 0 ac 0
iamp_pga_o 0 pga_out dc 0 ac 0
.control
set pm_min = 1000
set setting = 10
foreach once 1
{text[start:end]}echo "pm_min_deg = $pm_min"
.endc
.end
"""
    (tmp_path / "amp.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "amp.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+_deg) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}, result.stdout


def test_opamp_loop_measure_gives_two_pole_margin(tmp_path):
    figures, log = _opamp_margin(tmp_path)
    freq = np.logspace(3, 8, 500001)
    s = 2j * np.pi * freq
    amp = 1e5 / ((1 + 1j * freq / 10) * (1 + 1j * freq / 2e6))
    # the output resistance and the feedback resistor into fb's own and input capacitance, the
    # input being held
    beta = 1 / (1 + s * 6e-12 * 10.01e3)
    loop = amp * beta
    crossing = np.argmin(abs(abs(loop) - 1))
    expected = 180 + np.degrees(np.angle(loop[crossing]))
    assert figures["pm_pga_g10_deg"] == pytest.approx(expected, abs=0.3), log
    assert figures["pm_min_deg"] == figures["pm_pga_g10_deg"]


def test_opamp_loop_measure_fails_without_a_crossing(tmp_path):
    figures, log = _opamp_margin(tmp_path, gain="0.5")
    assert "Error: no unity-gain crossing for pga_g10" in log
    assert "pm_min_deg" not in figures


def test_stability_bench_reads_only_named_nets_of_its_blocks():
    text = (ROOT / "benches" / "stability.sp").read_text()
    assert ".subckt" not in text.lower()
    cells = {"xpga": "pga", "xlpf": "lpf", "xservo": "servo"}
    for instance, node in set(re.findall(r"\b(xpga|xlpf|xservo)\.(\w+)\b", text)):
        cell = (ROOT / "cells" / f"{cells[instance]}.spice").read_text().split()
        assert node in cell, f"{instance}.{node}"
