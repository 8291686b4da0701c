#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from block simulations at one corner, the
transistors' own calibration and f0 at that corner, and the model's f0 against them."""

import json
import math
import re
import subprocess
import sys
from decimal import Decimal

import numpy as np

import smallsignal
import whole
from filterbench import (CORE, ROOT, SLOW_STEPS, SLOW_STOP, STATE, BenchError, Setting, code_bits, concurrently, fail,
                         last_point, run, small_signal, supplies, values, with_state)
from measure import MeasureError, acresp, blocks, wrdata

CODES = range(32)
MID_CODE = 16
PERIOD = 1e-6
VCM = 0.6
F0_HZ = 10e3

# Gate sweep of the unit, and the amplitudes at its input pins that the model reads
GATE_SWEEP = (-0.35, 0.35, 0.002)
AMPLITUDES = [0.001, 0.002, 0.005, 0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6]

# Replica run: auto-zero from the third clock edge after cal_en, as in the whole bench, because
# the bias lines are still settling from the supply ramp for hundreds of microseconds; then one
# trial at each code.
RAMP_START = whole.CAL_EN_RISE + 2.25e-6
RAMP_CODES = [16, 0, 31]

# Comparator run: auto-zero, then one strobe at each level about the threshold, largest first
AZ_END = 50e-6
TRIAL_START = 55e-6
TRIAL_PERIOD = 3e-6
TRIAL_LEVELS = [4e-3, -4e-3, 2e-3, -2e-3, 1e-3, -1e-3, 0.5e-3, -0.5e-3, 0.25e-3, -0.25e-3, 0.0]

SUFFIX = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}


def spice_value(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\s*", str(text), re.I)
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(Decimal(match[1]) * Decimal(10) ** SUFFIX.get((match[2] or "").lower(), 0))


def bias(setting, preset="preset"):
    return f"""
vdd vdd 0 {{vdd}}
ibias vdd ibias {{ibias}}
.param ibias={setting.params.get('ibias', '100n')}
xbias ibias vcm vbn vbnb vbp vfp vfn {preset} vdd 0 bias
"""


def ramped(value, ramp):
    return f"pwl(0 0 20u {value})" if ramp else f"{value}"


def code_sources(setting, code, ramp=False):
    return "\n".join(f"vc{bit} cs{bit} 0 {ramped(f'{value * setting.vdd:g}', ramp)}\nrc{bit} cs{bit} code{bit} 1k"
                     for bit, value in enumerate(code_bits(code)))


# Unit

def unit_deck(setting):
    """One unit with preset held and each gate tied to its own input, so the gates sit exactly
    at the drive and DC analyses work. Every code gets .ac at 1 Hz for gm, .ac at f0 on the
    output for its conductance and capacitance, and a DC sweep of the gates for compression."""
    steps = []
    for code in CODES:
        bits = "\n".join(f"alter vc{bit} dc = {value * setting.vdd:g}" for bit, value in enumerate(code_bits(code)))
        steps.append(f"""
* code {code}
{bits}
alter vdrive acmag = 1
alter vout acmag = 0
ac lin 1 1 1
let unit_gm_{code} = real(i(vout))
print unit_gm_{code}
alter vdrive acmag = 0
alter vout acmag = 1
ac lin 1 {F0_HZ:g} {F0_HZ:g}
let unit_gout_{code} = -real(i(vout))
let unit_cout_{code} = -imag(i(vout))/(2*pi*{F0_HZ:g})
print unit_gout_{code} unit_cout_{code}
dc vdrive {GATE_SWEEP[0]} {GATE_SWEEP[1]} {GATE_SWEEP[2]}
wrdata unit_dc_{code}.txt i(vout)""")
    return setting.preamble("transconductor unit at every code, gates held") + bias(setting) + f"""
vcm vcm 0 {VCM}
vdrive drive 0 dc 0 ac 1
ep inp vcm drive 0 0.5
en inn vcm drive 0 -0.5
vout out 0 dc {VCM} ac 0
vpreset preset 0 {{vdd}}
{code_sources(setting, MID_CODE)}
xdut inp inn inp inn out vbn vbp vfp vfn code0 code1 code2 code3 code4 preset vcm vdd 0 ota_qfg

.control
set wr_singlescale
set wr_vecnames
{''.join(steps)}
.endc
.end
"""


def unit_figures(setting, log, divider):
    names = [f"unit_{what}_{code}" for code in CODES for what in ("gm", "gout", "cout")]
    found = values(log, names)
    gm = [found[f"unit_gm_{code}"] for code in CODES]
    gout = [found[f"unit_gout_{code}"] for code in CODES]
    cout = [found[f"unit_cout_{code}"] for code in CODES]
    if min(gm) <= 0 or min(gout) <= 0 or min(cout) <= 0:
        raise BenchError("a unit's gm, output conductance or output capacitance is not positive")

    gates = [divider * amplitude for amplitude in AMPLITUDES]
    ratios = []
    for code in CODES:
        data = wrdata.read(setting.folder / f"unit_dc_{code}.txt", "dc")
        if len(data.vectors) != 1:
            raise BenchError(f"unit_dc_{code}.txt holds {len(data.vectors)} vectors, not the output current")
        transconductance, ratio = blocks.compression(data.scale, data.vectors[0], gates)
        # The sweep and the .ac must agree on the small-signal gm, or one of them is wrong.
        if abs(transconductance[0] / gm[code] - 1) > 0.01:
            raise BenchError(f"code {code}: the DC sweep gives {transconductance[0]:.4g} S and .ac {gm[code]:.4g} S")
        ratios.append([float(value) for value in ratio])
    return gm, gout, cout, ratios


# Loads, buffers and capacitances

def loads_deck(setting, preset):
    """Every block as the filter loads it, each copy driven on its own, so one .ac gives all:
    both buffers into their real loads, the phase-lead resistors into the array, one unit for
    its divider, and the replica's output node in its ramp state."""
    held = preset == "held"
    if held:
        preset_lines = "vpreset presets 0 pwl(0 0 20u {vdd})\nrpreset presets preset 1k"
        analysis = "set filetype=binary\ntran 0.5u 200u uic\nwrite loads.raw"
    else:
        # let go slowly, as static_controls does for every deck whose .ac gives a figure
        preset_lines = "vpreset presets 0 0\nrpreset presets preset 12meg\ncpreset preset 0 20p"
        analysis = f"""set wr_singlescale
set wr_vecnames
OPTRAN
ac dec 50 100 100meg
let buffer1 = v(w1)/v(z1)
let buffer2 = v(vout)/v(z2)
let buffer1_in = i(vpb1)/v(z1)
let buffer2_in = i(vpb2)/v(z2)
let lead1 = -i(vl1)/v(l1)
let lead2 = -i(vl2)/v(l2)
let ramp_node = -i(vhold)/v(cr)
let divider = (v(xdiv.gp) - v(xdiv.gn))/v(dsrc)
wrdata loads.txt buffer1 buffer2 buffer1_in buffer2_in lead1 lead2 ramp_node divider"""

    # With everything switched on at once, the power-up run finds no first time point.
    def level(drive):
        if held:
            return ramped(VCM, True)
        return f"dc {VCM} ac 1" if drive else f"dc {VCM}"

    return setting.preamble(f"blocks with their loads, preset {preset}") + supplies(setting, ramp=held) + f"""
{code_sources(setting, MID_CODE, held)}
{preset_lines}
ven ens 0 {ramped("{vdd}", held)}
ren ens en 1k
vstep steps 0 {ramped("{vdd}", held)}
rstep steps step 1k
vrst rsts 0 0
rrst rsts rst 1k
vclk clks 0 0
rclk clks clk 1k
vrest rest 0 {level(False)}
xbias ibias vcm vbn vbnb vbp vfp vfn preset vdd 0 bias

* buffer 1 into the P inputs of VDBA2's units
vz1 z1 0 {level(True)}
vpb1 z1 z1b 0
xb1 z1b w1 vbnb vbp vfp vfn code0 code1 code2 code3 code4 preset vdd 0 buf_qfg_x1
xp2a w1 rest w1 rest op2a vbn vbp vfp vfn code0 code1 code2 code3 code4 preset vcm vdd 0 ota_qfg
xp2b w1 rest w1 rest op2b vbn vbp vfp vfn code0 code1 code2 code3 code4 preset vcm vdd 0 ota_qfg
vop2a op2a 0 {level(False)}
vop2b op2b 0 {level(False)}

* buffer 2 into the ADC (cload of the supplies) and the N inputs of all three units
vz2 z2 0 {level(True)}
vpb2 z2 z2b 0
xb2 z2b vout vbnb vbp vfp vfn code0 code1 code2 code3 code4 preset vdd 0 buf_qfg_x3
xn1 rest vout vcm vout on1 vbn vbp vfp vfn code0 code1 code2 code3 code4 preset vcm vdd 0 ota_qfg
xn2a rest vout rest vout on2a vbn vbp vfp vfn code0 code1 code2 code3 code4 preset vcm vdd 0 ota_qfg
xn2b rest vout rest vout on2b vbn vbp vfp vfn code0 code1 code2 code3 code4 preset vcm vdd 0 ota_qfg
von1 on1 0 {level(False)}
von2a on2a 0 {level(False)}
von2b on2b 0 {level(False)}

* divider of a unit wired as VDBA1's
vdsrc dsrc 0 {level(True)}
xdiv dsrc rest vcm rest odiv vbn vbp vfp vfn code0 code1 code2 code3 code4 preset vcm vdd 0 ota_qfg
vodiv odiv 0 {level(False)}

* phase-lead resistors into C1 and C2, one array each
vl1 l1 0 {level(True)}
xl1 l1 c1 0 lead_res
xa1 c1 0 0 0 cap_array
vl2 l2 0 {level(True)}
xl2 l2 c2 0 lead_res
xa2 0 c2 0 0 cap_array

* The replica's output node in its ramp state, held at vcm: the auto-zero ties the N gates to
* this node, so any other level would be stored as an input offset.
vhold cr 0 {level(True)}
xlad vrefl vrefh t1 th en vdd 0 cal_ladder
xrb vbn vbpr code0 code1 code2 code3 code4 vdd 0 replica_bias
xrep t1 cr vbn vbpr vdd 0 code0 code1 code2 code3 code4 preset rst step en vcm vrefl vdd 0 replica
xa3 0 0 cr 0 cap_array
xcmp cr th clk preset en q vdd 0 strongarm
xq q qb vdd 0 inv_lv

{'' if held else STATE}
.control
{analysis}
.endc
.end
"""


def loads_figures(setting):
    data = wrdata.read(setting.folder / "loads.txt", "ac")
    expected = ["buffer1", "buffer2", "buffer1_in", "buffer2_in", "lead1", "lead2", "ramp_node", "divider"]
    if data.names != expected:
        raise BenchError(f"loads.txt holds {data.names}, not {expected}")
    vector = dict(zip(data.names, data.vectors))
    freq = data.scale
    figures = {}
    for name in ("buffer1", "buffer2"):
        gain, pole = blocks.gain_and_pole(freq, vector[name])
        figures[name] = {"gain": gain, "pole_hz": pole}
        figures[f"{name}_in_f"] = blocks.capacitance(freq, vector[f"{name}_in"], F0_HZ)
    lead = [blocks.series_rc(freq, vector[name], F0_HZ) for name in ("lead1", "lead2")]
    figures["lead_r_ohm"] = (lead[0][0] + lead[1][0]) / 2
    figures["array1_f"], figures["array2_f"] = lead[0][1], lead[1][1]
    figures["ramp_node_f"] = blocks.capacitance(freq, vector["ramp_node"], F0_HZ)
    figures["divider"] = abs(blocks.at(freq, vector["divider"], F0_HZ))
    return figures


# Replica and comparator

def replica_deck(setting, taps):
    """The replica in auto-zero, so each P gate is tied to vcm and each N gate to the held
    output. Driving vcm and the plate together moves the P gates by exactly the drive, which
    gives the pair's gm at every code."""
    steps = []
    for code in CODES:
        bits = "\n".join(f"alter vc{bit} dc = {value * setting.vdd:g}" for bit, value in enumerate(code_bits(code)))
        steps.append(f"""
* code {code}
{bits}
ac lin 1 1 1
let replica_gate_gm_{code} = real(i(vhold))
print replica_gate_gm_{code}""")
    return setting.preamble("replica pair at every code, gates held") + bias(setting, "az") + f"""
vcm vcm 0 dc {VCM} ac 1
vt1 t1 0 dc {taps["t1"]:.9g} ac 1
vrefl vrefl 0 {taps["vrefl"]:.9g}
vhold cr 0 {VCM}
vaz az 0 {{vdd}}
ven en 0 {{vdd}}
vstep step 0 {{vdd}}
vrst rst 0 0
{code_sources(setting, MID_CODE)}
xrb vbn vbpr code0 code1 code2 code3 code4 vdd 0 replica_bias
xrep t1 cr vbn vbpr vdd 0 code0 code1 code2 code3 code4 az rst step en vcm vrefl vdd 0 replica

.control
{''.join(steps)}
.endc
.end
"""


def replica_gate_gm(log):
    found = values(log, [f"replica_gate_gm_{code}" for code in CODES])
    gm = [found[f"replica_gate_gm_{code}"] for code in CODES]
    if min(gm) <= 0:
        raise BenchError("the replica's output current does not rise with its gates at every code")
    return gm


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def edges(start_level, changes):
    """PWL points of a control that starts at a level and steps at the given (time, level)
    pairs with 20 ns edges, as the FSM's bridges drive them."""
    points = [(0, start_level)]
    for time, level in changes:
        points += [(time, points[-1][1]), (time + 20e-9, level)]
    return pwl(points)


def ramp_deck(setting):
    """The calibration blocks through the FSM's sequence, without the FSM: power-up and
    auto-zero, then one trial at each of a few codes, with the ramp node free on CR and the
    comparator's input. The comparator is never strobed."""
    high = setting.vdd
    az_end = RAMP_START + 32 * PERIOD
    rst = [(RAMP_START, high), (RAMP_START + 8 * PERIOD, 0)]
    step = []
    code_changes = {bit: [] for bit in range(5)}
    for index, code in enumerate(RAMP_CODES):
        start = az_end + index * 38 * PERIOD
        rst += [(start, high), (start + 4 * PERIOD, 0)]
        step += [(start + 4 * PERIOD, high), (start + 37 * PERIOD, 0)]
        for bit, value in enumerate(code_bits(code)):
            code_changes[bit].append((start, value * high))
    stop = az_end + len(RAMP_CODES) * 38 * PERIOD
    codes = "\n".join(f"vc{bit} cs{bit} 0 {edges(code_bits(RAMP_CODES[0])[bit] * high, changes)}\n"
                      f"rc{bit} cs{bit} code{bit} 1k" for bit, changes in code_changes.items())
    return setting.preamble("replica ramps on the ramp node, free, at a few codes") + supplies(setting) + f"""
{codes}
ven ens 0 {edges(0, [(RAMP_START, high)])}
ren ens en 1k
vaz azs 0 {edges(0, [(RAMP_START, high), (az_end, 0)])}
raz azs az 1k
vrst rsts 0 {edges(0, rst)}
rrst rsts rst 1k
vstep steps 0 {edges(0, step)}
rstep steps step 1k
vclk clks 0 0
rclk clks clk 1k
xbias ibias vcm vbn vbnb vbp vfp vfn az vdd 0 bias
xlad vrefl vrefh t1 th en vdd 0 cal_ladder
xrb vbn vbpr code0 code1 code2 code3 code4 vdd 0 replica_bias
xrep t1 cr vbn vbpr vdd 0 code0 code1 code2 code3 code4 az rst step en vcm vrefl vdd 0 replica
xcap 0 0 cr 0 cap_array
xcmp cr th clk az en q vdd 0 strongarm
xq q qb vdd 0 inv_lv

.control
set wr_singlescale
set wr_vecnames
save v(cr) v(vrefl) v(t1)
tran 1u {stop:.9g} uic
wrdata ramp.txt v(cr) v(vrefl) v(t1)
.endc
.end
"""


def ramps(setting):
    """The ramp above vrefl just before each strobe, by code."""
    data = wrdata.read(setting.folder / "ramp.txt", "tran")
    if data.names != ["v(cr)", "v(vrefl)", "v(t1)"]:
        raise BenchError(f"ramp.txt holds {data.names}, not v(cr) v(vrefl) v(t1)")
    time, (ramp, vrefl, _) = data.scale, data.vectors
    az_end = RAMP_START + 32 * PERIOD
    found = {}
    for index, code in enumerate(RAMP_CODES):
        strobe = az_end + (index * 38 + 36) * PERIOD
        found[code] = blocks.window_mean(time, ramp - vrefl, strobe - 0.1e-6, strobe - 0.01e-6)
        if found[code] <= 0:
            raise BenchError(f"the replica did not ramp at code {code}")
    return found


def replica_gm(gate_gm, ramp, step, capacitance):
    """Plate-to-output gm as the calibration sees it: the mean over the ramp at the codes that
    ramped, and the pair's own gm at every code in between, scaled linearly over code. The mean
    takes in what the gm at DC leaves out: the step's settling, the droop as the ramp pulls the
    N gates, and the offset left by the auto-zero."""
    codes = sorted(ramp)
    scale = [ramp[code] * capacitance / (step * 32 * PERIOD) / gate_gm[code] for code in codes]
    return [gate_gm[code] * float(np.interp(code, codes, scale)) for code in CODES]


def comparator_deck(setting, taps):
    """The comparator after auto-zero, its input held at fixed levels about the threshold tap
    and strobed once at each, as in a trial."""
    level = [(0, VCM), (TRIAL_START - 2e-6, VCM)]
    clock = [(0, 0)]
    for index, offset in enumerate(TRIAL_LEVELS):
        start = TRIAL_START + index * TRIAL_PERIOD
        level += [(start, taps["th"] + offset), (start + TRIAL_PERIOD - 20e-9, taps["th"] + offset)]
        strobe = start + 1.5e-6
        clock += [(strobe, 0), (strobe + 20e-9, setting.vdd), (strobe + 1e-6, setting.vdd),
                  (strobe + 1e-6 + 20e-9, 0)]
    stop = TRIAL_START + len(TRIAL_LEVELS) * TRIAL_PERIOD
    return setting.preamble("comparator threshold after auto-zero") + supplies(setting) + f"""
vaz azs 0 pwl(0 0 20u {{vdd}} {AZ_END:.9g} {{vdd}} {AZ_END + 20e-9:.9g} 0)
raz azs az 1k
ven ens 0 pwl(0 0 20u {{vdd}})
ren ens en 1k
vclk clks 0 {pwl(clock)}
rclk clks clk 1k
xlad vrefl vrefh t1 th en vdd 0 cal_ladder
vhold cr 0 {pwl(level)}
xcmp cr th clk az en q vdd 0 strongarm
xq q qb vdd 0 inv_lv

.control
set wr_singlescale
set wr_vecnames
save v(cr) v(th) v(q)
tran 0.2u {stop:.9g} uic
wrdata comparator.txt v(cr) v(th) v(q)
.endc
.end
"""


def comparator_offset(setting):
    """The level, cr - th, at which the decisions turn high: the level just before each strobe,
    the decision just before the next trial."""
    data = wrdata.read(setting.folder / "comparator.txt", "tran")
    if data.names != ["v(cr)", "v(th)", "v(q)"]:
        raise BenchError(f"comparator.txt holds {data.names}, not v(cr) v(th) v(q)")
    time = data.scale
    ramp, th, decision = data.vectors
    levels, decisions = [], []
    for index in range(len(TRIAL_LEVELS)):
        start = TRIAL_START + index * TRIAL_PERIOD
        levels.append(blocks.window_mean(time, ramp - th, start + 1.2e-6, start + 1.45e-6))
        decisions.append(int(blocks.window_mean(time, decision, start + 2.7e-6, start + 2.9e-6) > setting.vdd / 2))
    return blocks.threshold(levels, decisions)


# Calibration on transistors

# The filter is left out of the calibration run to keep the bench short. It shares only the
# tail line with the replica, whose folding line is its own (replica_bias). Before that line
# existed, the replica's power-up kicked the filter's vbp, and this run ended one to two codes
# away from the whole bench's; with it, both end at codes 17 and 18 at tt and ss_cold (drawn
# blocks extracted, N = 21.4).
CALIBRATION_CORE = """
.subckt calibration_core vin vout vcm vrefl vrefh ibias code0 code1 code2 code3 code4
+ preset az rst step strobe cal_pwr cmp vdd vss
xbias ibias vcm vbn vbnb vbp vfp vfn preset vdd vss bias
xlad vrefl vrefh t1 th cal_pwr vdd vss cal_ladder
xrb vbn vbpr code0 code1 code2 code3 code4 vdd vss replica_bias
xrep t1 cr vbn vbpr vdd vss code0 code1 code2 code3 code4 az rst step cal_pwr vcm vrefl vdd vss replica
xcmp cr th strobe az cal_pwr cmp vdd vss strongarm
xcap c1 c2 cr vss cap_array
* C1, C2 and the output rest at the input's DC level, where the quiet filter holds them
xl1 vin c1 vss lead_res
xl2 vin c2 vss lead_res
rout vout vin 1meg
.ends calibration_core
"""


def calibration_deck(setting):
    """The calibration deck of the whole bench, FSM and timing included, around the
    calibration blocks alone."""
    deck = whole.calibration_deck(setting)
    written = re.findall(r"(?m)^wrdata calibration\.txt (.*)$", deck)
    if deck.count(CORE) != 1 or len(written) != 1 or deck.count("write calibration.raw\n") != 1:
        raise BenchError("the whole bench's calibration deck no longer has the core, wrdata and write lines")
    deck = deck.replace(CORE, CALIBRATION_CORE + CORE.replace(" mellow_quad_core", " calibration_core"))

    # The whole bench calibrates with its tone at the input; C1 and C2 rest on the input here, so
    # the input is held at its DC level instead.
    tone = whole.tone_source(whole.TONE_PHASE_DEG)
    if deck.count(tone) != 1:
        raise BenchError("the whole bench's calibration deck no longer has its tone source")
    deck = deck.replace(tone, "vin_src src 0 {0.6}\nrsrc src vin 10k\n")

    # Nothing here starts from the calibration's end state, so only what wrdata reads is kept.
    deck = deck.replace("write calibration.raw\n", "")
    return deck.replace(".control\n", f".control\nsave {written[0]}\n", 1)


def transistor_f0(setting, code):
    run(setting, "startup", smallsignal.startup_deck(setting, code))
    small_signal(setting, "filter_ac", with_state(smallsignal.ac_deck(setting, code), setting.folder / "startup.raw"),
                 stop=SLOW_STOP, steps=SLOW_STEPS)
    return acresp.load(setting.folder / "ac.txt").f0_hz()


# Model

MODEL = ROOT / "model" / "run.py"
MODEL_FIGURES = ["code", "cal_cycles", "f0_hz", "f3db_hz", "q"]


def run_model(setting, params):
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} does not exist, so there is no model to compare")
    done = subprocess.run([sys.executable, str(MODEL), str(params), "--work", str(setting.folder / "model")],
                          cwd=ROOT, capture_output=True, text=True)
    (setting.folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        reason = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise BenchError(f"the model stopped with exit code {done.returncode}: {reason}")
    try:
        return blocks.figures(done.stdout, MODEL_FIGURES)
    except MeasureError as error:
        raise BenchError(f"the model's printout: {error}") from None


def finite(name, value):
    if isinstance(value, dict):
        for key, item in value.items():
            finite(f"{name}.{key}", item)
    elif isinstance(value, list):
        for index, item in enumerate(value):
            finite(f"{name}[{index}]", item)
    elif not isinstance(value, str) and not math.isfinite(value):
        raise BenchError(f"{name} is {value}")


def parameters(setting, loads, unit, replica):
    gm, gout, cout, ratios = unit
    params = {
        "note": (f"Block simulations at corner {setting.corner} on the netlist that signoff gives, drawn blocks "
                 "extracted. Unit at every code with preset held and its gates tied to its inputs; buffers, "
                 "divider and capacitances at code 16 after preset is released; c1_f and c2_f add the units' "
                 "output and the buffers' input capacitance to the array and resistor measured through the "
                 "phase-lead resistor; replica gm as the calibration sees it, the mean over a 32-cycle ramp on "
                 "the free ramp node at codes 0, 16 and 31 after auto-zero, and in between the pair's gm at "
                 "every code with its gates held, scaled linearly over code; ladder taps at the end of the "
                 "power-up run; comparator offset from strobes at fixed levels about the threshold tap."),
        "corner": setting.corner,
        "clock_period_s": PERIOD,
        "divider": loads["divider"],
        "unit_gm_s": gm,
        "unit_compression": {"amplitudes_v": AMPLITUDES, "codes": list(CODES), "ratio": ratios},
        "unit_gout_s": gout,
        "replica_gm_s": replica["replica_gm_s"],
        "c1_f": loads["array1_f"] + loads["buffer1_in_f"] + cout[MID_CODE],
        "c2_f": loads["array2_f"] + loads["buffer2_in_f"] + 2 * cout[MID_CODE],
        "cr_f": loads["ramp_node_f"],
        "lead_r_ohm": loads["lead_r_ohm"],
        "buffer1": loads["buffer1"],
        "buffer2": loads["buffer2"],
        "step_v": replica["step_v"],
        "threshold_v": replica["threshold_v"],
        "comparator_offset_v": replica["comparator_offset_v"],
        "ibias_a": spice_value(setting.params.get("ibias", "100n")),
    }
    finite("params", params)
    return params


def main():
    setting = Setting()
    if not setting.corner:
        raise BenchError("SIGNOFF_CORNER is not set; run this bench through signoff")

    # blocks with their loads, from power-up with preset held; the ladder's taps at its end
    run(setting, "loads_startup", loads_deck(setting, "held"))
    names, last = last_point(setting.folder / "loads.raw")
    state = {name.lower(): value for (name, _), value in zip(names, last)}
    try:
        taps = {tap: state[f"v({tap})"] for tap in ("t1", "th", "vrefl")}
    except KeyError as missing:
        raise BenchError(f"loads.raw holds no {missing.args[0]}") from None
    whole.compile_fsm(setting)

    # Every deck from here on needs no other's result, so they all run side by side: the blocks'
    # own decks, and the transistors' own calibration followed by f0 of the whole filter at the
    # code it left.
    def transistors():
        run(setting, "calibration", calibration_deck(setting))
        code = int(whole.calibration_figures(setting)["code"])
        return code, transistor_f0(setting, code)

    def loads_run():
        small_signal(setting, "loads", with_state(loads_deck(setting, "falling"), setting.folder / "loads.raw"),
                     stop=SLOW_STOP, steps=SLOW_STEPS)
        return loads_figures(setting)

    loads, unit_log, replica_log, _, _, (code, f0_transistor) = concurrently(
        loads_run,
        lambda: run(setting, "unit", unit_deck(setting)),
        lambda: run(setting, "replica", replica_deck(setting, taps)),
        lambda: run(setting, "ramp", ramp_deck(setting)),
        lambda: run(setting, "comparator", comparator_deck(setting, taps)),
        transistors)

    unit = unit_figures(setting, unit_log, loads["divider"])
    gate_gm = replica_gate_gm(replica_log)
    step = taps["t1"] - taps["vrefl"]
    replica = replica_gm(gate_gm, ramps(setting), step, loads["ramp_node_f"])
    offset, resolution = comparator_offset(setting)
    print(f"note: the comparator offset is {offset * 1e3:.3f} mV, resolved to {resolution * 1e3:.2f} mV")

    blocks_found = {"replica_gm_s": replica, "step_v": step, "threshold_v": taps["th"] - taps["vrefl"],
                    "comparator_offset_v": offset}
    params_path = setting.folder / "params.json"
    params_path.write_text(json.dumps(parameters(setting, loads, unit, blocks_found), indent=2) + "\n")

    model = run_model(setting, params_path)
    figures = {
        "f0_error_pct": blocks.error_pct(model["f0_hz"], f0_transistor),
        "code_model": model["code"],
        "code_transistor": code,
        "f0_model_hz": model["f0_hz"],
        "f0_transistor_hz": f0_transistor,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        fail(str(error))
