"""Types out the servo-state blocks that the benches share.

A deck marks where a block goes with '* begin settle NAME' ... '* end settle', NAME being a
chain in the deck (x1 for a channel instance, top for a chain wired at the top level). Above
.control the marker takes the hold elements; inside it, the held operating point followed by
the settling release. Inside .control, '* begin held NAME' ... '* end held' takes the held
start alone, for transients that begin with the product's own fast settle, and
'* begin pinned NAME' ... '* end pinned' the fast-settled state held for small-signal runs.
Run 'python3 benches/settle.py' after changing the text below; the tests check that the decks
carry the current text.
"""

import pathlib
import re
import sys

BENCHES = pathlib.Path(__file__).resolve().parent

NODES = {
    "x1": {"ref": "x1.xdut.ref", "p": "x1.xdut.xservo.p", "m": "x1.xdut.xservo.m",
           "out": "out", "vref": "x1.vref", "net": "x1.xdut.xservo.xnet"},
    "top": {"ref": "ref", "p": "xservo.p", "m": "xservo.m", "out": "out", "vref": "vref",
            "net": "xservo.xnet"},
}


def hold_search(current, span):
    steps = " ".join(str(k) for k in range(1, 31))
    return f"""\
* The hold current falls as m rises and saturates at the op-amp's output limits, where a plain
* secant stalls. m is stepped the way the current points, by {span} uV and then doubling, until
* the current changes sign (at most eight steps), then false-position steps follow, halving the
* current of the end that stays when the other end has moved twice running (Illinois).
let settle_hold_i = {current}
set settle_ilo = 0
set settle_ihi = 0
set settle_side = 0
set settle_step = {span}
foreach settle_k {steps}
  if abs(settle_hold_i) < 20n
    break
  end
  if settle_hold_i > 0
    set settle_mlo = "$settle_mb"
    set settle_ilo = "$&settle_hold_i"
    if $settle_side = 1
      let settle_ihi = ($settle_ihi) / 2
      set settle_ihi = "$&settle_ihi"
    end
    set settle_side = 1
  else
    set settle_mhi = "$settle_mb"
    set settle_ihi = "$&settle_hold_i"
    if $settle_side = -1
      let settle_ilo = ($settle_ilo) / 2
      set settle_ilo = "$&settle_ilo"
    end
    set settle_side = -1
  end
  let settle_mc = ($settle_mb) + ($settle_side) * ($settle_step)
  let settle_bracket = 0
  if ($settle_ilo) > 0
    if ($settle_ihi) < 0
      let settle_bracket = 1
      let settle_mc = ($settle_mhi) - ($settle_ihi) * (($settle_mhi) - ($settle_mlo)) / (($settle_ihi) - ($settle_ilo))
    end
  end
  if settle_bracket = 0
    if $settle_k > 8
      break
    end
    let settle_step = 2 * ($settle_step)
    set settle_step = "$&settle_step"
  end
  * $& prints six digits, which stalls the search a few tenths of a microvolt from the root
  * (3 uA per uV at tt), so m is written as whole microvolts plus a fraction
  let settle_whole = floor(settle_mc)
  let settle_part = settle_mc - settle_whole
  set settle_mb = "$&settle_whole+$&settle_part"
  alterparam settle_mu = $settle_mb
  reset
  optran 1 1 1 10u 10m 0
  op
  let settle_hold_i = {current}
end
"""


NETLIST = """\
* settled servo state, typed out by benches/settle.py
* Newton fails on the chain with the pseudo-resistor stacks free (doc/failures.rst). ref, p
* and m are held by conductances for the operating point. For the settled state ref is
* searched until the output sits at vref, the holds are released for a transient of settle_time
* seconds, and the end state, once stationary, is held through 1e24 H inductors, which are open
* at every analysed frequency and carry no noise. Transients that start from the held state
* instead begin with settle_fs seconds of the chain's own fast settle from the fs pin (both
* times set by the deck).
.param settle_hold=1 settle_lhold=1e30 settle_ru=0 settle_pu=-30000 settle_mu=-30000
.csparam settle_time={{settle_time}}
.csparam settle_fs={{settle_fs}}
.csparam settle_fast={{settle_fast}}
.csparam settle_target={{vref + settle_guess}}
.csparam settle_vref={{vref}}
bsettle_ref {ref} 0 i={{settle_hold}} * (time <= 0) * 100 * (v({ref}) - ({{vref + settle_guess + settle_ru*1e-6}}))
bsettle_p {p} 0 i={{settle_hold}} * (time <= 0) * 100 * (v({p}) - ({{vref + settle_pu*1e-6}}))
bsettle_m {m} 0 i={{settle_hold}} * (time <= 0) * 100 * (v({m}) - ({{vref + settle_mu*1e-6}}))
lsettle_ref {ref} settle_ref1 1e24
rsettle_ref settle_ref1 settle_ref2 {{settle_lhold}}
vsettle_ref settle_ref2 0 {{vref + settle_guess + settle_ru*1e-6}}
lsettle_p {p} settle_p1 1e24
rsettle_p settle_p1 settle_p2 {{settle_lhold}}
vsettle_p settle_p2 0 {{vref + settle_pu*1e-6}}
lsettle_m {m} settle_m1 1e24
rsettle_m settle_m1 settle_m2 {{settle_lhold}}
vsettle_m settle_m2 0 {{vref + settle_mu*1e-6}}
"""

# servo_net's two stacks of 16 back-to-back pairs: s1 to s15 run from tap to p, r1 to r15 from
# vref to m, with a well node s_midK or r_midK inside each pair
STACK_PAIRS = 16


def stack_pins():
    """Holds on every inner node of the stacks, for the pinned decks and the held starts."""
    lines = [
        "* Pinned decks and held starts also hold every inner node of the servo's two stacks, at",
        "* even steps from vref to the held p or m, while settle_pin is 1 and only at the operating",
        "* point. Each stack carries femtoamperes at most, so these holds move no node that the",
        "* analyses see, and they let Newton solve the held state at ss_cold, where the stacks",
        "* alone defeat it (doc/failures.rst).",
    ]
    for side, well, offset in (("s", "s_mid", "settle_pu"), ("r", "r_mid", "settle_mu")):
        for k in range(1, STACK_PAIRS + 1):
            nodes = [(well + str(k), f"{2 * k - 1}/{2 * STACK_PAIRS}")]
            if k < STACK_PAIRS:
                nodes.append((side + str(k), f"{k}/{STACK_PAIRS}"))
            for node, share in nodes:
                lines.append(
                    f"bpin_{node} {{net}}.{node} 0 i={{{{settle_pin}}}} * (time <= 0) * 100 * "
                    f"(v({{net}}.{node}) - ({{{{vref + {offset}*1e-6*{share}}}}}))")
    return "\n".join(lines) + "\n"


PINS = """\
.param settle_pin=0
""" + stack_pins()

# the holds of the operating point: ref at its guess, p and m near their settled level
HOLDS = """\
alterparam settle_hold = 1
alterparam settle_lhold = 1e30
alterparam settle_ru = 0
alterparam settle_pu = -30000
alterparam settle_mu = -30000
"""

PROBE = """\
* settled servo state, typed out by benches/settle.py
* The settled end state is held through the inductors by Newton's method alone, so where Newton
* fails on the held state (at ss_cold, doc/failures.rst) no settled state can be given, and the
* bench stops before the search and the release. The held op runs with no transient fallback;
* where it fails, ngspice reports an error and the op leaves no vectors.
""" + HOLDS + """\
reset
optran 1 1 1 0 0 0
op
let settle_len = length(v({out}))
set settle_solved = "1$&settle_len"
if $settle_solved < 10
  echo "Error: Newton finds no solution of the held state, so no settled state can be held"
  quit
end
"""

SEARCH = """\
* held search, typed out by benches/settle.py
* optran is given again after each reset, so that the fallback never depends on what reset keeps
""" + HOLDS + """\

* 10 ms of the chain's own fast settle from the held state gives the search its first trial
save {out} {ref}
alterparam settle_fs = 10m
reset
optran 1 1 1 10u 10m 0
tran 10u 15m 0 100u
let settle_last = length(v({ref})) - 1
let settle_start = (v({ref})[settle_last] - settle_target) * 1e6
set settle_start = "$&settle_start"
alterparam settle_fs = 0

* search the held ref, in uV from the guess, until the output sits at vref: secant
* steps once the output is off the rails, halving the bracket while it is on them
set settle_lo = -150000
set settle_hi = 150000
set settle_trial = $settle_start
set settle_have = 0
foreach settle_k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alterparam settle_ru = $settle_trial
  reset
  optran 1 1 1 10u 10m 0
  op
  let settle_err = v({out}) - v({vref})
  let settle_base = v({ref}) - $settle_trial * 1u
  set settle_base = "$&settle_base"
  if abs(settle_err) < 1m
    break
  end
  if settle_err > 0
    set settle_lo = $settle_trial
  else
    set settle_hi = $settle_trial
  end
  let settle_next = ($settle_lo + $settle_hi) / 2
  if abs(settle_err) < 0.3
    if $settle_have = 1
      let settle_next = $settle_trial - settle_err * ($settle_trial - $settle_tp) / (settle_err - $settle_ep)
    else
      let settle_next = $settle_trial + settle_err * 1e4
    end
    set settle_tp = $settle_trial
    set settle_ep = "$&settle_err"
    set settle_have = 1
  end
  if settle_next <= $settle_lo
    let settle_next = ($settle_lo + $settle_hi) / 2
  end
  if settle_next >= $settle_hi
    let settle_next = ($settle_lo + $settle_hi) / 2
  end
  set settle_trial = "$&settle_next"
end
if abs(settle_err) > 5m
  echo "Error: no held state with the output at vref, $&settle_err V off"
  quit
end

* move m until the servo op-amp's output carries no hold current, so that nothing kicks ref
* when the holds are released
set settle_mb = -30000
""" + hold_search("100 * (v({ref}) - settle_target - $settle_trial * 1u)", 200) + """\
echo "settle: held state carries $&settle_hold_i A of hold current at ref"
"""

HELD_NOTE = """\
* held start, typed out by benches/settle.py
* The operating point holds ref at its guess and p and m 30 mV under vref, with the transient
* fallback where Newton fails (ss_cold). The deck's transient releases the holds at its first
* step and begins with settle_fs seconds of fast settle from the fs pin.
"""

HELD_START = """\
reset
optran 1 1 1 10u 10m 0
"""

HELD = HELD_NOTE + HOLDS + "alterparam settle_pin = 1\n" + HELD_START

# the pinned decks also hold the stacks' inner nodes at every operating point (PINS)
PINNED = HELD_NOTE + HOLDS + "alterparam settle_pin = 1\n" + HELD_START + """\

* run the fast settle, then hold ref, p and m where it left them for the analyses that follow
save {out} {ref} {p} {m}
let settle_stop = settle_fs + 5m
set settle_stop = "$&settle_stop"
tran 10u $settle_stop 0 100u
let settle_last = length(v({out})) - 1
let settle_off = v({out})[settle_last] - settle_vref
let settle_ru = (v({ref})[settle_last] - settle_target) * 1e6
let settle_pu = (v({p})[settle_last] - settle_vref) * 1e6
let settle_mu = (v({m})[settle_last] - settle_vref) * 1e6
set settle_ru = "$&settle_ru"
set settle_pu = "$&settle_pu"
set settle_mu = "$&settle_mu"
echo "settle: fast settle leaves the output $&settle_off V from vref"
if abs(settle_off) > 0.25
  echo "Error: fast settle left the output $&settle_off V from vref"
  quit
end
delete all
alterparam settle_ru = $settle_ru
alterparam settle_pu = $settle_pu
alterparam settle_mu = $settle_mu
reset
"""

# decks at setting 1000 alone start the release with fast settle; decks that also settle at the
# low settings, where the servo's time constant reaches thousands of seconds at tt, search first
CHOOSE = """\
if settle_fast > 0
  * the release begins with settle_fs seconds of fast settle from the fs pin
  let settle_base = settle_target
  set settle_base = "$&settle_base"
else
""" + "\n".join(("  " + line) if line else "" for line in SEARCH.splitlines()) + """
end
"""

RELEASE = """\
* release the holds and let the servo settle
save {out} {ref} {p} {m} {vref}

* a release that is still moving at its end is run once more at twice the length, and the
* checks below judge the longer one
set settle_w2 = "$&settle_time"

* From 50 C up the stacks conduct a thousand times more than at 27 C and the servo settles in
* seconds, so half the release is run there (the means moved by at most 1.2 uV between the last
* windows of a full release at ff_hot); the checks still judge it.
if $?temp
  if $temp > 50
    let settle_hot = settle_time / 2
    set settle_w2 = "$&settle_hot"
  end
end
foreach settle_try 1 2
  let settle_w0 = $settle_w2 - 2000
  let settle_w1 = $settle_w2 - 1000
  set settle_w0 = "$&settle_w0"
  set settle_w1 = "$&settle_w1"
  tran 1u $settle_w2 0 2
  * The servo's capacitors sum the transient's current errors, so ref wanders by a few
  * microvolts and the output by a fraction of a millivolt. With steps of at most 2 s the
  * 1000 s means of the output moved by at most 0.42 mV over forty mismatch runs at tt, where
  * 10 s steps let one wander by 1.16 mV; the last two windows are compared against 1 mV.
  meas tran settle_out1 avg v({out}) from=$settle_w0 to=$settle_w1
  meas tran settle_out2 avg v({out}) from=$settle_w1 to=$settle_w2
  meas tran settle_ref1 avg v({ref}) from=$settle_w0 to=$settle_w1
  meas tran settle_ref2 avg v({ref}) from=$settle_w1 to=$settle_w2
  meas tran settle_p1 avg v({p}) from=$settle_w0 to=$settle_w1
  meas tran settle_p2 avg v({p}) from=$settle_w1 to=$settle_w2
  meas tran settle_m1 avg v({m}) from=$settle_w0 to=$settle_w1
  meas tran settle_m2 avg v({m}) from=$settle_w1 to=$settle_w2
  meas tran settle_vref2 avg v({vref}) from=$settle_w1 to=$settle_w2
  let settle_drift = abs(settle_out2 - settle_out1)
  if abs(settle_ref2 - settle_ref1) > settle_drift
    let settle_drift = abs(settle_ref2 - settle_ref1)
  end
  echo "settle: out and ref means move by $&settle_drift V between the last two 1000 s windows"

  * where the stacks are too slow to settle in the run, p and m are still creeping; 0.1 mV
  * in 1000 s leaves at most 10 mV of common mode to go at a 1e5 s time constant, which
  * moves no figure
  let settle_creep = abs(settle_p2 - settle_p1)
  if abs(settle_m2 - settle_m1) > settle_creep
    let settle_creep = abs(settle_m2 - settle_m1)
  end
  echo "settle: p and m means move by $&settle_creep V between the last two 1000 s windows"
  let settle_moving = (settle_drift gt 1m) + (settle_creep gt 100u)
  if settle_moving = 0
    break
  end
  if $settle_try = 1
    let settle_next = 2 * $settle_w2
    set settle_w2 = "$&settle_next"
  end
end
if settle_drift > 1m
  echo "Error: servo not settled after $settle_w2 s, out or ref means move by $&settle_drift V"
  quit
end
if settle_creep > 100u
  echo "Error: servo inputs not settled after $settle_w2 s, p or m means move by $&settle_creep V"
  quit
end
let settle_out = settle_out2
let settle_ru = (settle_ref2 - $settle_base) * 1e6
let settle_pu = (settle_p2 - settle_vref2) * 1e6
let settle_mu = (settle_m2 - settle_vref2) * 1e6
set settle_out = "$&settle_out"
set settle_ru = "$&settle_ru"
set settle_pu = "$&settle_pu"
set settle_mu = "$&settle_mu"
delete all

* hold the end state through the inductors, and move m until the servo op-amp's output
* carries no hold current, so that its inputs balance as in the free circuit
alterparam settle_hold = 0
alterparam settle_lhold = 1
alterparam settle_ru = $settle_ru
alterparam settle_pu = $settle_pu
alterparam settle_mu = $settle_mu
reset
optran 1 1 1 10u 10m 0
op
set settle_mb = $settle_mu
""" + hold_search("i(vsettle_ref)", 10) + """\
let settle_iref = abs(settle_hold_i)
let settle_shift = abs(v({out}) - $settle_out)
let settle_balance = abs(v({p}) - v({m}))
echo "settle: held state $&settle_shift V from the transient's end, hold current $&settle_iref A"
if settle_iref > 0.5u
  echo "Error: the servo op-amp carries $&settle_iref A of hold current"
  quit
end
* the transient resolves ref to about 10 uV, which the gain stage makes 1 mV at the output
if settle_shift > 2m
  echo "Error: held state $&settle_shift V from the settled transient"
  quit
end
if settle_balance > 10m
  echo "Error: servo inputs $&settle_balance V apart"
  quit
end
"""


def block(template, chain, indent):
    text = template.format(**NODES[chain])
    return [(indent + line) if line else "" for line in text.splitlines()]


def fill(deck):
    lines = deck.splitlines()
    result = []
    index = 0
    while index < len(lines):
        line = lines[index]
        match = re.match(r"^(\s*)\* begin (settle|held|pinned) (\w+)$", line)
        if not match:
            result.append(line)
            index += 1
            continue
        indent, kind, chain = match.groups()
        end = index + 1
        while end < len(lines) and lines[end].strip() != f"* end {kind}":
            end += 1
        if end == len(lines):
            raise ValueError(f"'* begin {kind}' without '* end {kind}'")
        inside_control = any(l.strip().lower() == ".control" for l in lines[:index])
        if not inside_control:
            template = NETLIST + (PINS if "* begin pinned" in deck or "* begin held" in deck else "")
        elif kind == "settle":
            template = PROBE + "\n" + CHOOSE + "\n" + RELEASE
        elif kind == "held":
            template = HELD
        else:
            template = PINNED
        result.append(line)
        result.extend(block(template, chain, indent))
        result.append(lines[end])
        index = end + 1
    return "\n".join(result) + "\n"


def main(paths):
    stale = []
    for path in paths:
        text = path.read_text()
        new = fill(text)
        if new != text:
            path.write_text(new)
            stale.append(path.name)
    for name in stale:
        print("rewrote", name)


if __name__ == "__main__":
    main([pathlib.Path(p) for p in sys.argv[1:]] or sorted(BENCHES.glob("*.sp")) + sorted(BENCHES.glob("model/*.sp")))
