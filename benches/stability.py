#!/usr/bin/env python3
"""Phase margin of every feedback loop of the core, by double injection (Middlebrook)."""

import re
import resource
from dataclasses import dataclass, replace

import numpy as np

from filterbench import (CORE, SLOW_STEPS, SLOW_STOP, BenchError, Setting, code_bits, concurrently, fail, last_point, small_signal,
                         with_state, STATE, run, static_controls, supplies)
from measure import MeasureError, wrdata
from smallsignal import MID_CODE, startup_deck

SWEEP = "dec 20 10 1g"
MOS_TERMINALS = ["d", "g", "s", "b"]


@dataclass
class Break:
    cell: str
    # devices by name, or else every MOS of the model whose first terminal is on net
    devices: tuple
    terminals: tuple
    # forward: the moved terminal is the loop's input; return: it is the loop's output
    side: str
    net: str = ""
    model: str = ""
    length: str = ""
    width: str = ""


@dataclass
class Loop:
    name: str
    title: str
    instance: str
    # (path below instance, break) in order of preference: a drawn cell is flat and has
    # lost its device names, its schematic has them one level further down
    cuts: tuple
    state: str
    cut: Break = None


# Every loop lies inside a leaf cell, so the cell is taken from the netlist that signoff hands
# over and one terminal of one device is moved onto a node of its own (loop), joined to its
# old node by a 0 V source, with a 0 A source on the return side. The core around the cells
# is the real one, so every load stays in place.
# The bias loop is cut at the gates of the diode stack, because the capacitor across the
# follower gives the loop a second path from ibias to vbn.
# A drawn VDBA or buffer is cut at the gates on its buffer's feedback node, a drawn replica at the
# PMOS halves of its two N-gate pseudo-resistors (0.3/1 um), whose source and well sit on the
# output; the output cascodes touch the output too but are 1 um wide.
BUFFER = Break("buf_qfg", ("xm2",), ("g",), "forward")
BUFFER_X1 = Break("buf_qfg_x1", (), ("g",), "forward", net="xb_gf", model="sg13_lv_nmos")
BUFFER_X3 = Break("buf_qfg_x3", (), ("g",), "forward", net="xb_gf", model="sg13_lv_nmos")
VDBA1 = Break("vdba1", (), ("g",), "forward", net="xb_xb_gf", model="sg13_lv_nmos")
VDBA2 = Break("vdba2", (), ("g",), "forward", net="xb_xb_gf", model="sg13_lv_nmos")
FOLLOWER = Break("bias", ("xda", "xdb", "xdc"), ("g",), "forward")
REPLICA = Break("replica", ("xu1", "xu2"), ("refn",), "forward")
REPLICA_DRAWN = Break("replica", (), ("s", "b"), "forward", net="out", model="sg13_lv_pmos", length="1u", width="3e-07")
PREAMPLIFIER = Break("strongarm", ("xmas",), ("g",), "forward")

LOOPS = [
    Loop("buf1", "buffer 1", "xcore.xv1", (("", VDBA1), (".xb", BUFFER_X1), (".xb.xb", BUFFER)), "filter"),
    Loop("buf2", "buffer 2", "xcore.xv2", (("", VDBA2), (".xb", BUFFER_X3), (".xb.xb", BUFFER)), "filter"),
    Loop("bias", "bias follower", "xcore.xbias", (("", FOLLOWER),), "filter"),
    Loop("replica", "replica in auto-zero", "xcore.xrep", (("", REPLICA_DRAWN), ("", REPLICA)), "autozero"),
    Loop("comparator", "comparator preamplifier in auto-zero", "xcore.xcmp", (("", PREAMPLIFIER),), "autozero"),
]

# The buffers' inputs are held at AC ground by 1 F. The filter's own two-integrator loop runs
# through each buffer's forward path and would otherwise put a crossing of its own near f0
# into the buffers' loop gain. The loads on w1 and vout stay, and at DC the capacitors keep
# the level that the power-up left.
HOLDS = {"filter": ["xcore.z1", "xcore.z2"], "autozero": []}

OP_NODES = {
    "filter": ["vcm", "vout", "xcore.w1", "xcore.z1", "xcore.z2", "ibias", "xcore.vbn",
               "xcore.vbnb", "xcore.vbp", "preset"],
    "autozero": ["vcm", "xcore.cr", "xcore.xcmp.vddc", "xcore.xcmp.outs",
                 "xcore.xcmp.backs", "xcore.th"],
}


# netlist with the breaks

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def port_lists(lines):
    ports = {}
    for line in lines:
        words = line.lower().split()
        if words and words[0] == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def selected(cut, head, words, nodes, model):
    if cut.devices:
        return head in cut.devices
    if model != cut.model or len(nodes) != len(MOS_TERMINALS):
        return False
    # an extraction may write either end of a MOS first
    if "s" in cut.terminals and nodes[2] != cut.net and nodes[0] == cut.net:
        words[1], words[3] = words[3], words[1]
        nodes[0], nodes[2] = nodes[2], nodes[0]
    if nodes[MOS_TERMINALS.index(cut.terminals[0])] != cut.net:
        return False
    lowered = [word.lower() for word in words]
    return ((not cut.length or f"l={cut.length}" in lowered)
            and (not cut.width or f"w={cut.width}" in lowered))


def break_cell(lines, cut, ports):
    """The lines with the break in every definition of the cell."""
    out = []
    inside = False
    found = []
    left = None
    wanted = ", ".join(cut.devices) or f"{cut.model} on {cut.net}"
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1].lower() == cut.cell
            found = []
        elif inside and head == ".ends":
            if not found or (cut.devices and len(found) != len(cut.devices)):
                raise BenchError(f"{cut.cell} holds {len(found)} of the devices {wanted}")
            if cut.side == "forward":
                forward, back = "loop", found[0]
            else:
                forward, back = found[0], "loop"
            out += [f"vloop {forward} {back} dc 0 ac 0", f"iloop 0 {back} dc 0 ac 0"]
            inside = False
        elif inside and re.search(r"(?i)(^|\s)[vi]?loop(\s|$)", line):
            raise BenchError(f"{cut.cell} already uses the name loop, vloop or iloop")
        elif inside and words and not head.startswith((".", "*")):
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop().lower() if nodes else ""
            if model.startswith("sg13_lv_"):
                names = MOS_TERMINALS
            elif model in ports:
                names = ports[model]
            elif head in cut.devices:
                raise BenchError(f"the ports of {model} in {cut.cell} are unknown")
            else:
                names = []
            if names and selected(cut, head, words, nodes, model):
                if len(names) != len(nodes) or any(t not in names for t in cut.terminals):
                    raise BenchError(f"{head} in {cut.cell} has no terminal {', '.join(cut.terminals)}")
                for terminal in cut.terminals:
                    index = names.index(terminal)
                    if left not in (None, nodes[index]):
                        raise BenchError(f"the devices {wanted} of {cut.cell} do not share one net")
                    left = nodes[index]
                    words[1 + index] = "loop"
                found.append(left)
                line = " ".join(words)
        out.append(line)
    if left is None:
        raise BenchError(f"the netlist holds no {cut.cell}")
    return out


def loop_netlist(setting):
    try:
        lines = logical_lines(setting.netlist.read_text())
    except OSError as error:
        raise BenchError(f"cannot read {setting.netlist}: {error}") from None
    ports = port_lists(lines)
    loops, done = [], {}
    for loop in LOOPS:
        errors = []
        for suffix, cut in loop.cuts:
            if cut.cell in done:
                if done[cut.cell] == cut:
                    break
                errors.append(f"{cut.cell} is cut already")
                continue
            try:
                lines = break_cell(lines, cut, ports)
            except BenchError as error:
                errors.append(str(error))
                continue
            done[cut.cell] = cut
            break
        else:
            raise BenchError(f"no cut of the {loop.title} fits the netlist: " + "; ".join(errors))
        loops.append(replace(loop, instance=loop.instance + suffix, cut=cut))
    path = setting.folder / "loops.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, loops


KINDS = ("voltage", "current")


def injection(loop, kinds=KINDS):
    """Control lines of the sweeps of one loop, both by default. The node that stays may be a
    port, whose flat name is the parent's, so only the moved terminal's node is probed, and the
    other side is found from the AC level of the voltage source."""
    moved = f"v({loop.instance}.loop)"
    if loop.cut.side == "forward":
        back, forward = f"{moved} - injected", moved
    else:
        back, forward = moved, f"{moved} + injected"
    lines = []
    for source, kind, level in ((f"v.{loop.instance}.vloop", "voltage", 1),
                                (f"i.{loop.instance}.iloop", "current", 0)):
        if kind not in kinds:
            continue
        lines.append(f"""alter {source} acmag=1
ac {SWEEP}
let injected = {level}
let back = {back}
let forward = {forward}
let through = i(v.{loop.instance}.vloop)
wrdata {loop.name}_{kind}.txt back forward through
alter {source} acmag=0""")
    return "\n".join(lines)


# decks

def autozero_controls(code):
    """The auto-zero step of a calibration: az and cal_pwr high, rst, step and strobe low,
    and the filter held in preset, as the FSM does from cal_en to cal_done."""
    lines = ["* calibration in auto-zero, filter in preset"]
    for bit, value in enumerate(code_bits(code)):
        lines.append(f"vc{bit} cs{bit} 0 {{{value}*vdd}}\nrc{bit} cs{bit} code{bit} 1k")
    for name, level in (("az", "vdd"), ("cal_pwr", "vdd"), ("preset", "vdd"),
                        ("rst", "0"), ("step", "0"), ("strobe", "0")):
        lines.append(f"v{name} {name}s 0 {{{level}}}\nr{name} {name}s {name} 1k")
    return "\n".join(lines) + "\n"


def loop_deck(setting, state, loops, kinds=KINDS):
    controls = static_controls(MID_CODE, "slow") if state == "filter" else autozero_controls(MID_CODE)
    saved = [f"v({node})" for node in OP_NODES[state]]
    for loop in loops:
        saved += [f"v({loop.instance}.loop)", f"v.{loop.instance}.vloop#branch"]
    holds = "".join(f"chold{index} {node} 0 1\n" for index, node in enumerate(HOLDS[state]))
    return setting.preamble(f"loop gain, {state}") + supplies(setting, ramp=False) + f"""
vin_src src 0 dc 0.6
rsrc src vin 10k
{controls}
{CORE}
{holds}
{STATE}
.option keepopinfo
.control
set wr_singlescale
set wr_vecnames
save {" ".join(saved)}
OPTRAN
{chr(10).join(injection(loop, kinds) for loop in loops)}
setplot op1
print {" ".join(f"v({node})" for node in OP_NODES[state])}
.endc
.end
"""


# loop gain and margin

def loop_gain(folder, loop):
    voltage = wrdata.read(folder / f"{loop.name}_voltage.txt", "ac")
    current = wrdata.read(folder / f"{loop.name}_current.txt", "ac")
    for data in (voltage, current):
        if data.names != ["back", "forward", "through"]:
            raise BenchError(f"{data.path} holds {data.names}, not back, forward and through")
    if not np.array_equal(voltage.scale, current.scale):
        raise BenchError(f"the two sweeps of {loop.title} differ in frequency")
    back, forward, _ = voltage.vectors
    if np.any(forward == 0):
        raise BenchError(f"the voltage injection of {loop.title} reached nothing")
    tv = -back / forward
    # 1 A goes into the return side, and the source carries the forward side's share.
    into_forward = -current.vectors[2]
    if np.any(into_forward == 0):
        raise BenchError(f"the current injection of {loop.title} reached nothing")
    ti = (1 - into_forward) / into_forward
    return voltage.scale, (tv * ti - 1) / (tv + ti + 2)


def crossings(frequency, gain):
    """Frequency and phase margin of every crossing of 0 dB, and whether it falls."""
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = level > 0
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        share = level[index] / (level[index] - level[index + 1])
        log_f = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((10 ** log_f, 180 - abs((angle + 180) % 360 - 180), bool(above[index])))
    return found


def main():
    setting = Setting()
    setting.netlist, resolved = loop_netlist(setting)

    run(setting, "startup", startup_deck(setting))
    start = setting.folder / "startup.raw"
    nodes = {name for name, _ in last_point(start)[0]}
    for node in sum(HOLDS.values(), []):
        if f"v({node})" not in nodes:
            raise BenchError(f"the core has no node {node} to hold")
    # One deck for each sweep of each loop, all run side by side: every .ac takes its operating
    # point afresh from OPTRAN's transient, so sweeps in one deck would only run one after another.
    # The auto-zero state converges at 1 us and at 0.02 us but at none of the usual steps in
    # between, so it tries 1 us and its neighbours first instead of after four failures.
    def sweep(loop, kind):
        deck = with_state(loop_deck(setting, loop.state, [loop], (kind,)), start)
        name = f"{loop.state}_{loop.name}_{kind}"
        if loop.state == "autozero":
            return lambda: small_signal(setting, name, deck, ("1u", "0.9u", "1.1u", "0.02u", "0.5u", "0.25u", "0.1u",
                                                               "0.05u"))
        return lambda: small_signal(setting, name, deck, SLOW_STEPS, SLOW_STOP)

    runs = [(loop, kind) for loop in resolved for kind in KINDS]
    logs = concurrently(*(sweep(loop, kind) for loop, kind in runs))
    for (loop, kind), log in zip(runs, logs):
        point = dict(re.findall(r"(?m)^v\((\S+)\)\s*=\s*(\S+)", log))
        missing = [node for node in OP_NODES[loop.state] if node not in point]
        if missing:
            raise BenchError(f"the {loop.state} log of the {loop.title} has no operating point of {', '.join(missing)}")
        print(f"operating point, {loop.state}, {loop.title}, {kind} sweep: " +
              ", ".join(f"{node} {float(point[node]):.4f} V" for node in OP_NODES[loop.state]))

    margins = {}
    failures = []
    for loop in resolved:
        frequency, gain = loop_gain(setting.folder, loop)
        level = 20 * np.log10(np.abs(gain))
        found = crossings(frequency, gain)
        # A loop that never crosses 0 dB has no phase margin, and one still above 0 dB at the
        # end of the sweep has a crossing that was not seen. Both fail the bench.
        if not found:
            failures.append(f"the loop gain of the {loop.title} never reaches 0 dB")
            print(f"{loop.title}: {failures[-1]}, so it has no phase margin")
            print(f"peak_{loop.name}_db = {level.max():.4g}")
            continue
        if level[-1] > 0:
            failures.append(f"the loop gain of the {loop.title} is still {level[-1]:.3g} dB "
                            f"at {frequency[-1]:.4g} Hz, the end of the sweep")
            print(f"{loop.title}: {failures[-1]}")
            continue
        margins[loop.name] = min(pm for _, pm, _ in found)
        print(f"{loop.title} has {level[0]:.1f} dB of loop gain at {frequency[0]:.3g} Hz and crosses 0 dB at " +
              " and ".join(f"{f:.4g} Hz with {pm:.1f} deg" for f, pm, _ in found))
        print(f"pm_{loop.name}_deg = {margins[loop.name]:.4g}")
        print(f"ugf_{loop.name}_hz = {[f for f, _, falling in found if falling][-1]:.4g}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the simulations: {used.ru_utime + used.ru_stime:.0f} s")
    if failures:
        raise BenchError("; ".join(failures))
    print(f"pm_deg = {min(margins.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        fail(str(error))
