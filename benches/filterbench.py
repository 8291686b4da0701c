"""Shared pieces of the transistor benches: the bench around the core, ngspice runs and
the hand-over of a settled state from one run to the next."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# Levels above the listed cells; they hold only wiring. The VDBAs are drawn, so they are listed.
UPPER_LEVELS = ["cells/mellow_quad_core.sp"]

# ngspice lines that mean a run is worthless, whatever it printed afterwards.
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|timestep too small|"
                   r"simulation\(s\) aborted|Unable to open|no such vector|"
                   r"Transient op failed", re.M)


class BenchError(Exception):
    """A simulation or a measurement that could not be done."""


def concurrently(*calls):
    """Run calls that share nothing, each one ngspice on one thread after another, side by side,
    and return their results in order. Every call is let end; then the first failure is raised.
    An OPTRAN deck takes its operating point afresh for each analysis, so a deck with several
    analyses is split into decks that run together instead."""
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        outcomes = []
        for future in futures:
            try:
                outcomes.append((future.result(), None))
            except Exception as error:  # raised below, once every call has ended
                outcomes.append((None, error))
    for _, error in outcomes:
        if error is not None:
            raise error
    return [result for result, _ in outcomes]


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


class Setting:
    """The corner and files that signoff hands a command bench."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        self.params = {key[8:].lower(): value for key, value in os.environ.items()
                       if key.startswith("SIGNOFF_") and key[8:] not in
                       ("HEADER", "NETLIST", "DIR", "VDD", "TEMP", "PROCESS", "RES", "CAP", "HBT", "CORNER", "SEED")}
        self.corner = os.environ.get("SIGNOFF_CORNER", "")

    def preamble(self, title):
        includes = "\n".join(f'.include "{ROOT / level}"' for level in UPPER_LEVELS)
        return (f"* {title}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n{includes}\n"
                f".param vdd={self.vdd}\n")


def run(setting, name, deck):
    """Run one deck in the bench's folder and return its log."""
    path = setting.folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=setting.folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (setting.folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with exit code {done.returncode} in {name}; see {name}.log")
    if match := FATAL.search(log):
        raise BenchError(f"ngspice in {name}: {match.group(0).strip()}; see {name}.log")
    return log


def values(log, names):
    """The 'name = number' lines of a log, for exactly the names asked; each must be there once."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
        if len(hits) != 1:
            raise BenchError(f"the log has {len(hits)} values of {name}, not one")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise BenchError(f"{name} = {hits[0]} is not a number (a measure that found nothing)") from None
    return found


def inlined(cell):
    """The devices of one of the IP's own schematics as lines of this bench, on nets of the same
    names as its ports. A drawn block's configuration may hand over only that block, so its
    bias lines and its capacitor are bench circuitry, taken from the schematics that the filter
    uses rather than retyped."""
    path = ROOT / "cells" / f"{cell}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{path} holds no subcircuit {cell}")
    lines = []
    for line in body[1].splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if not line.lower().startswith("x"):
            raise BenchError(f"{path}: {line.split()[0]} is no kit device")
        name, rest = line.split(None, 1)
        lines.append(f"x{cell}_{name[1:]} {rest}")
    return "\n".join(lines)


STATE = "* state of the previous run\n"


def last_point(raw_path, before=None):
    """Variable names with their kinds, and the values of the last point, of an ngspice raw
    file of a transient, ASCII or binary. With before, the last point earlier than that time."""
    try:
        blob = Path(raw_path).read_bytes()
    except OSError as error:
        raise BenchError(f"cannot read {raw_path}: {error}") from None
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        if marker in blob:
            break
    else:
        raise BenchError(f"{raw_path} is no ngspice raw file")
    header, data = blob.split(marker, 1)
    header = header.decode("ascii", "replace")
    flags = re.search(r"(?m)^Flags:\s*(\S+)", header)
    if flags and flags[1] != "real":
        raise BenchError(f"{raw_path} holds {flags[1]} data, not a transient")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)", header.split("Variables:\n", 1)[-1], re.M)
    if not names:
        raise BenchError(f"{raw_path} names no variable")
    if binary:
        values = np.frombuffer(data, dtype="<f8")
        if values.size < len(names) or values.size % len(names):
            raise BenchError(f"{raw_path} is cut off inside a point")
        points = values.reshape(-1, len(names))
    else:
        words = data.split()
        if len(words) < len(names) + 1 or len(words) % (len(names) + 1):
            raise BenchError(f"{raw_path} is cut off inside a point")
        points = np.array(words, dtype=object).reshape(-1, len(names) + 1)[:, 1:].astype(float)
    if before is None:
        return names, list(points[-1])
    if names[0][0].lower() != "time":
        raise BenchError(f"{raw_path} has no time scale, so no point before {before:g} s can be found")
    earlier = np.flatnonzero(points[:, 0] < before)
    if earlier.size == 0:
        raise BenchError(f"{raw_path} has no point before {before:g} s")
    return names, list(points[earlier[-1]])


def with_state(deck, raw_path, before=None, card=".ic"):
    """The deck with .ic cards that put every node where a raw file left it (or where it was
    just before a given time), but for the nodes that the deck's own voltage sources drive.
    card=".nodeset" gives the state as the first guess of an operating point instead."""
    driven = {node.lower() for node in re.findall(r"(?im)^v\S*\s+(\S+)\s+0\s", deck)}
    names, last = last_point(raw_path, before)
    cards = []
    for (name, kind), value in zip(names, last):
        node = re.fullmatch(r"v\((.*)\)", name)
        node = node[1] if node else name
        # Device-internal nodes of the compact models can't take an initial condition.
        if kind != "voltage" or "#" in node or node.lower() in driven:
            continue
        # one card each: ngspice misreads a single .ic card that runs to hundreds of entries
        cards.append(f"{card} v({node})={float(value):.9g}\n")
    if not cards:
        raise BenchError(f"{raw_path} names no node voltage")
    if STATE not in deck:
        raise BenchError("the deck has no place for the previous state")
    return deck.replace(STATE, STATE + "".join(cards))


def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def supplies(setting, ramp=True):
    """Supply, references and input of the core. With ramp, everything starts from 0 V."""
    def level(value):
        return f"pwl(0 0 20u {value})" if ramp else f"{value}"
    return f"""
* supply and references, each through the chip's own source impedance
vdd vdd 0 {level('{vdd}')}
vcmsrc vcms 0 {level(0.6)}
rvcm vcms vcm 1k
cvcm vcm 0 10p
vrlsrc vrls 0 {level(0.45)}
rvrl vrls vrefl 1k
cvrl vrefl 0 10p
vrhsrc vrhs 0 {level(0.85)}
rvrh vrhs vrefh 1k
cvrh vrefh 0 10p
ibias vdd ibias {'pwl(0 0 20u {ibias})' if ramp else '{ibias}'}
.param ibias={setting.params.get('ibias', '100n')}
* the output drives the ADC's 2 pF
cload vout 0 2p
"""


def static_controls(code, preset):
    """Digital inputs held by sources through 1 kOhm: the code and calibration off. preset is
    "held", "released" (low), "falling": let go through an RC of 60 us, or "late": through an
    RC of 120 us. The restart disturbs the bias lines for some tens of microseconds, and the
    gates must stay tied until they have settled, or each gate stores the error it had at
    release. "late" is for decks whose operating point is OPTRAN's transient (small_signal):
    its first step kicks every node, and on sample 1 of the mismatch run at tt the loop was
    still railed when the 60 us RC let the gates go, which left vout 294 mV above vcm in the
    .ac while the tone run from the same state sat within 2 mV. "slow", through an RC of
    240 us with OPTRAN run to SLOW_STOP, is for the decks whose .ac gives a figure: the kick
    also reaches the bias lines, and on the model bench's .ac at code 18 and tt "late" left vbn
    4 mV low when the gates were let go (8.84 kHz where the settled state gives 10.05 kHz).
    "edge" falls at 1 us through 1 kOhm, as the FSM lets go at cal_done, for decks that start
    from the calibration's state one cycle before that edge."""
    lines = ["* digital inputs held, calibration powered down"]
    for bit, value in enumerate(code_bits(code)):
        lines.append(f"vc{bit} cs{bit} 0 {{{value}*vdd}}\nrc{bit} cs{bit} code{bit} 1k")
    for name in ("az", "rst", "step", "strobe", "cal_pwr"):
        lines.append(f"v{name} {name}s 0 0\nr{name} {name}s {name} 1k")
    if preset == "falling":
        lines.append("vpreset presets 0 0\nrpreset presets preset 3meg\ncpreset preset 0 20p")
    elif preset == "late":
        lines.append("vpreset presets 0 0\nrpreset presets preset 6meg\ncpreset preset 0 20p")
    elif preset == "slow":
        lines.append("vpreset presets 0 0\nrpreset presets preset 12meg\ncpreset preset 0 20p")
    elif preset == "edge":
        lines.append("vpreset presets 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)\nrpreset presets preset 1k")
    elif preset == "released":
        lines.append("vpreset presets 0 0\nrpreset presets preset 1k")
    elif preset == "held":
        lines.append("vpreset presets 0 {vdd}\nrpreset presets preset 1k")
    else:
        raise BenchError(f"preset is held, released, edge, falling, late or slow, not {preset!r}")
    return "\n".join(lines) + "\n"


CORE = ("xcore vin vout vcm vrefl vrefh ibias code0 code1 code2 code3 code4 "
        "preset az rst step strobe cal_pwr cmp vdd 0 mellow_quad_core\n")



# OPTRAN's stop for decks whose preset falls "slow": the gates are let go at about 170 us, and
# the bias block's release of the filter lines then ends within about 2 ms (each line within
# 5 mV of its hold level 1.6 to 1.9 ms after the edge, unit follower with the tone, tt, ss_cold
# and ff_hot), during which every gate's high-pass corner sweeps down from several kHz. A fixed
# step of 2 us failed there at tt and ss_cold (timestep too small), and 1 us, 0.5 us and 2 us
# at ss_cold, so 1 us is tried first. Such a failure comes from the path that the step control
# happens to take, not from the circuit: on seed 7 of the mismatch run at tt, where 1 us and
# 0.8 us failed, 0.9 us and 1.1 us converged with vout 40 uV apart. Those two are tried next,
# then 0.25 us, which takes about three times as long.
SLOW_STOP = "2.5m"
SLOW_STEPS = ("1u", "0.9u", "1.1u", "0.25u")


def small_signal(setting, name, deck, steps=("0.5u", "0.25u", "0.1u", "0.05u", "1u", "0.02u"), stop="250u"):
    """Run a deck whose .control starts with OPTRAN. The operating point is the end of a
    fixed-step transient from the previous state, and such a run can stop on a step that
    does not converge, so a few other steps are tried, in this order. strict_errorhandling ends
    ngspice at the first analysis whose operating point fails, so a failed step costs one such
    transient, not one for each analysis in the deck (on sample 12 of the mismatch run at tt,
    0.5 and 0.25 us each failed after minutes, and 0.1 us converged).

    That transient starts the compact models' charges from zero, as uic does, and its first
    step kicks every node. The kick is healed only while preset still ties the gates, which
    is why these decks let preset fall "late", some 80 us in, or "slow" with a stop of 600 us."""
    if "OPTRAN" not in deck:
        raise BenchError(f"the deck of {name} has no OPTRAN placeholder")
    errors = []
    for step in steps:
        try:
            return run(setting, name, deck.replace(
                "OPTRAN", f"set strict_errorhandling\noptran 0 0 0 {step} {stop} 0"))
        except BenchError as error:
            errors.append(f"{step}: {error}")
    raise BenchError(f"{name} found no operating point; " + "; ".join(errors))
