"""Post scripts of the benches: read what a deck wrote in $SIGNOFF_DIR and print figures as name = value."""

import os
import sys

import numpy as np

from bodia import measure

SETTINGS = (10, 50, 100, 500, 1000)


def _path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def noise():
    freq, density = measure.read_columns(_path("noise.txt"), 2)
    return {"in_uvrms": 1e6 * measure.integrated_noise(freq, density, 0.5, 100.0)}


def _gain_at_one_point(name):
    freq, real, imag = measure.read_columns(_path(name), 3)
    if freq.size != 1:
        raise measure.MeasureError(f"{name}: expected one frequency, found {freq.size}")
    return complex(real[0], imag[0])


def _tone_gain_at(name, freq, cycles):
    time, source, _, output = measure.read_columns(_path(name), 4)
    return measure.tone_amplitude(time, output, freq, cycles) / measure.tone_amplitude(time, source, freq, cycles)


def cmrr():
    differential = abs(_gain_at_one_point("diff.txt"))
    common = abs(_gain_at_one_point("common.txt"))
    return {"adm_60hz": differential, "acm_60hz": common, "cmrr_db": measure.rejection_db(differential, common)}


def psrr():
    return {"psrr_db": measure.rejection_db(_gain_at_one_point("diff.txt"), _gain_at_one_point("supply.txt"))}


SIGNS = ("pos", "neg")


def thd():
    figures = {}
    for sign in SIGNS:
        time, value = measure.read_columns(_path(f"thd_{sign}.txt"), 2)
        figures[f"thd_{sign}_db"] = measure.thd_db(time, value, 10.0, 3)
        figures[f"thd_out_{sign}_vpp"] = 2 * measure.tone_amplitude(time, value, 10.0, 3)
    figures["thd_db"] = measure.worst([figures[f"thd_{sign}_db"] for sign in SIGNS], "max")
    return figures


def _tone_gain(name):
    return _tone_gain_at(name, 10.0, 3)


def tran():
    gains = {sign: _tone_gain(f"tran_{sign}.txt") for sign in SIGNS}
    figures = {f"tone_gain_{sign}": gain for sign, gain in gains.items()}
    figures["tone_gain"] = measure.farthest(list(gains.values()), 1000.0)
    return figures


def tran_settings():
    gains = [_tone_gain(f"tran_g{nominal}.txt") for nominal in SETTINGS]
    errors = [100 * abs(gain / nominal - 1) for gain, nominal in zip(gains, SETTINGS)]
    figures = {f"tone_gain_g{nominal}": gain for gain, nominal in zip(gains, SETTINGS)}
    figures["gain_err_pct"] = measure.worst(errors, "max")
    return figures


def range_():
    figures = {}
    vref = _vref()
    only = int(float(os.environ.get("SIGNOFF_RANGE_ONLY", "0")))
    for setting in (only,) if only else SETTINGS:
        lows, highs = [], []
        for sign in SIGNS:
            time, source, _, output = measure.read_columns(_path(f"range_{sign}_g{setting}.txt"), 4)
            # the last three cycles, after the fast-settle pulse
            late = time >= time[-1] - 0.3
            low, high = measure.linear_range(time[late], source[late], output[late], 10.0, setting, vref, 0.25, 0.01)
            figures[f"low_{sign}_g{setting}"] = low
            figures[f"high_{sign}_g{setting}"] = high
            lows.append(low)
            highs.append(high)
        figures[f"low_g{setting}"] = measure.worst(lows, "max")
        figures[f"high_g{setting}"] = measure.worst(highs, "min")
        figures[f"excursion_g{setting}_v"] = min(vref - figures[f"low_g{setting}"], figures[f"high_g{setting}"] - vref)
    return figures


PAIRS = ("pair", "tail", "sink", "ncas", "pcas", "load")


def _vref():
    return float(os.environ.get("SIGNOFF_VREF", "0.75"))


def _common_mode(figures, vref):
    columns = measure.read_columns(_path("sweep.txt"), 2 * (1 + len(PAIRS)))
    common = columns[0]
    follow = columns[1]
    margins = dict(zip(PAIRS, columns[3::2]))
    at_vref = int(abs(common - vref).argmin())
    for pair, margin in margins.items():
        figures[f"{pair}_margin_vref_v"] = float(margin[at_vref])
        if margin[at_vref] < 0:
            figures[f"{pair}_low_v"] = measure.MeasureError(f"at least {-1e3 * margin.max():.1f} mV short of saturation over the whole sweep"
                                                            if margin.max() < 0 else f"short of saturation at {vref:g} V")
            continue
        figures[f"{pair}_low_v"], figures[f"{pair}_high_v"] = measure.span_around(common, margin >= 0, vref)
    short = [pair for pair in PAIRS if margins[pair][at_vref] < 0]
    if short:
        figures["cm_low_v"] = measure.MeasureError(f"no common mode keeps every pair saturated ({', '.join(short)} short at {vref:g} V)")
    else:
        saturated = np.all([margin >= 0 for margin in margins.values()], axis=0)
        figures["cm_low_v"], figures["cm_high_v"] = measure.span_around(common, saturated, vref)
    figures["follow_low_v"], figures["follow_high_v"] = measure.span_around(common, abs(follow) < 1e-3, vref)


def _a1_noise(figures, count=5):
    vectors = measure.read_raw(_path("noise.raw"))
    if "frequency" not in vectors or "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise measure.MeasureError("noise.raw lacks frequency, onoise_spectrum or inoise_spectrum")
    freq = vectors["frequency"]
    total = measure.band_power(freq, vectors["onoise_spectrum"] ** 2, 0.5, 100.0)
    if total <= 0:
        raise measure.MeasureError("no output noise in the band")
    figures["o1_in_uvrms"] = 1e6 * measure.integrated_noise(freq, vectors["inoise_spectrum"], 0.5, 100.0)
    powers = {instance: measure.band_power(freq, density ** 2, 0.5, 100.0) for instance, density in measure.noise_by_instance(vectors).items()}
    if abs(sum(powers.values()) / total - 1) > 0.01:
        raise measure.MeasureError(f"the devices' noise adds up to {sum(powers.values()) / total:.4f} of the total")
    shares = {instance: power / total for instance, power in powers.items() if instance.startswith("xina.xa1.")}
    if len(shares) < count:
        raise measure.MeasureError(f"{len(shares)} devices of A1 in the noise plot, expected at least {count}")
    figures["a1_share_pct"] = 100 * sum(shares.values())
    for instance in sorted(shares, key=shares.get, reverse=True)[:count]:
        figures[f"a1_{instance.split('.')[-1]}_pct"] = 100 * shares[instance]


def opamp_sweeps():
    figures = {}
    _common_mode(figures, _vref())
    _a1_noise(figures)
    return figures


PAIRS_PER_STACK = 16
# driven end, prefix of the outer nodes and wells, open end
STACKS = {"sense": ("tap", "s", "sp"), "ref": ("rv", "r", "rm")}

# Gate-induced drain leakage of an open inner switch, which the kit's lvt card leaves out (agidl = 0).
# It is bounded with the regular pfet_01v8 card of the same size (bin W 0.42 to 0.55, L 4 to 8 um) at
# the ss corner, whose wider poly and narrower active give the largest current of the three corners
# once binned: Leff 4.039 um, Weff 0.360 um, agidl 1.224 nS, bgidl 0.835e9 V/m, egidl 0.1 V, 3 toxe
# 12.69 nm. The card's drain-body factor Vdb^3 / (cgidl + Vdb^3) is taken as one, so the bound holds
# whatever the drain-body bias, and it is doubled because ngspice's own evaluation of the card reads
# up to 16 percent above this formula.
GIDL_AGIDL = 1.224e-9
GIDL_WEFF = 0.360e-6
GIDL_BGIDL = 0.835e9
GIDL_EGIDL = 0.1
GIDL_THREE_TOXE = 3 * 4.23e-9
GIDL_MARGIN = 2.0


def gidl_bound(gate_drain):
    """Upper bound of the gate-induced drain current of one open inner switch, in A."""
    field = (gate_drain - GIDL_EGIDL) / GIDL_THREE_TOXE
    if field <= 0:
        return 0.0
    return GIDL_MARGIN * GIDL_AGIDL * GIDL_WEFF * field * np.exp(-GIDL_BGIDL / field)


def _one_value(name):
    _, value = measure.read_columns(_path(name), 2)
    if value.size != 1:
        raise measure.MeasureError(f"{name}: expected one value, found {value.size}")
    return float(value[0])


def _ammeter(sweeps, parity, name):
    """Current into the drain on an outer node, from the sweep of the pairs of that parity.

    The ammeter reads the current from the node into its source, so into the drain is its
    negative; its reading at zero bias, a rounding residue of the held nodes, is taken off.
    """
    vectors = sweeps[parity]
    key = f"i(v{name})"
    if key not in vectors:
        raise measure.MeasureError(f"{parity}.raw lacks {key}")
    current = -vectors[key]
    zero = np.flatnonzero(np.abs(vectors["delta"]) < 1e-9)
    if zero.size != 1:
        raise measure.MeasureError(f"{parity}.raw has no single point at zero bias")
    return current - current[zero[0]]


def dc_bound():
    figures = {}
    sweeps = {}
    for parity in ("odd", "even"):
        vectors = measure.read_raw(_path(f"{parity}.raw"))
        if "v(v-sweep)" not in vectors or "v(d)" not in vectors:
            raise measure.MeasureError(f"{parity}.raw lacks the sweep or v(d)")
        vectors["delta"] = vectors["v(d)"] - vectors["v(v-sweep)"]
        sweeps[parity] = vectors
    if not np.allclose(sweeps["odd"]["delta"], sweeps["even"]["delta"]):
        raise measure.MeasureError("the odd and even sweeps differ")
    delta = sweeps["odd"]["delta"]
    wells_raw = measure.read_raw(_path("wells.raw"))
    switches_raw = measure.read_raw(_path("switches.raw"))
    for key in ("v(pp)", "v(xnet.gate_in)"):
        if key not in switches_raw:
            raise measure.MeasureError(f"switches.raw lacks {key}")
    # the open switches' current into p and m, less the same ammeter's reading at zero bias
    leaks = {}
    for stack, (_, _, open_end) in STACKS.items():
        key = f"i(v{open_end})"
        if key not in wells_raw or key not in switches_raw:
            raise measure.MeasureError(f"wells.raw or switches.raw lacks {key}")
        leaks[stack] = float(switches_raw[key][0]) - float(wells_raw[key][0])
        figures[f"switch_{stack}_fa"] = 1e15 * leaks[stack]
    gate_drain = float(switches_raw["v(xnet.gate_in)"][0]) - float(switches_raw["v(pp)"][0])
    gidl = gidl_bound(gate_drain)
    figures["switch_gate_drain_v"] = gate_drain
    figures["gidl_bound_a"] = gidl
    drops = {}
    gidl_shift = 0.0
    for stack, (end, outer, open_end) in STACKS.items():
        nodes = [end] + [f"{outer}{k}" for k in range(1, PAIRS_PER_STACK)] + [open_end]
        upstream, downstream, wells = [], [], []
        for k in range(PAIRS_PER_STACK):
            parity = "odd" if k % 2 == 0 else "even"
            upstream.append(_ammeter(sweeps, parity, nodes[k]))
            downstream.append(_ammeter(sweeps, parity, nodes[k + 1]))
            key = f"i(@d.xnet.d{outer}{k + 1}w[id])"
            if key not in wells_raw:
                raise measure.MeasureError(f"wells.raw lacks {key}")
            # the diode's current runs from the substrate (anode) to the well, so the well loses its negative
            wells.append(-float(wells_raw[key][0]))
        if min(wells) < 0:
            raise measure.MeasureError(f"a well of the {stack} stack gains current from the substrate")
        # current into p or m from the switch flows back through the stack, against the wells'
        drops[stack] = measure.stack_drop(delta, upstream, downstream, wells, -leaks[stack])
        figures[f"drop_{stack}_v"] = drops[stack]
        for sign in (1, -1):
            shifted = measure.stack_drop(delta, upstream, downstream, wells, -leaks[stack] + sign * gidl)
            gidl_shift = max(gidl_shift, abs(shifted - drops[stack]))
        figures[f"well_{stack}_fa"] = 1e15 * float(np.mean(wells))
    # tap sits a tenth of the way from vref to out
    for sign in SIGNS:
        vos = _one_value(f"vos_{sign}.txt")
        figures[f"vos_{sign}_v"] = vos
        # the leakage bound may sit on either side, in either direction
        figures[f"out_dev_{sign}_v"] = 10 * (abs(vos + drops["sense"] - drops["ref"]) + gidl_shift)
    figures["out_dev_v"] = measure.worst([figures[f"out_dev_{sign}_v"] for sign in SIGNS], "max")
    return figures


BENCHES = {"noise": noise, "dc_bound": dc_bound, "cmrr": cmrr, "psrr": psrr, "thd": thd, "tran": tran, "tran_settings": tran_settings, "range": range_,
           "opamp_sweeps": opamp_sweeps}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m bodia.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except measure.MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    # a figure that could not be given is an error in place of a number
    failed = False
    for name, value in figures.items():
        if isinstance(value, measure.MeasureError):
            print(f"post {argv[1]}: {name}: {value}", file=sys.stderr)
            failed = True
        else:
            print(f"{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
