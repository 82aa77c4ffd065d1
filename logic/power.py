import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.blocks import post_header

ROOT = Path(__file__).resolve().parent.parent
GATES = ROOT / "build" / "logic" / "tsense_ctrl_gates.spice"
DESIGN = ROOT / "build" / "logic" / "tsense_ctrl.json"
SUBCKT = "tsense_ctrl_gates"
LIMITS = ROOT / "signoff" / "guardtherm.limits.toml"

WAVES = "logic_waves.txt"
WINDOW = "logic_window.txt"

# waveform columns the decks write, and the gate netlist's pin each one drives
INPUTS = {"v(clkg)": "clkg", "v(pd)": "pd", "v(b)": "b",
          "v(osr3)": "osr3", "v(osr2)": "osr2", "v(osr1)": "osr1", "v(osr0)": "osr0"}
SUPPLY = "v(vccd)"
COUNT_BITS = 14
OUTPUTS = ("run", "rst_int", "chop", "done") + tuple(f"count{bit}" for bit in range(COUNT_BITS))

SOURCE_OHMS = 1e3
LOAD_FARADS = 5e-15
LEAD_SECONDS = 1e-6
DONE_SECONDS = 20e-9

# short window: each run starts from the registers that the one before left, with the counters moved on
# over the cycles skipped, and each window spans whole cycles of its counter's low four bits
SETTLE_START = 8
SETTLE_WINDOW = 16
TAKEOVER = 2
ENTRY_CYCLES = 4
COUNT_WINDOW = 16
SETTLE_CYCLES = 128
REGISTERS = ("cycles", "count", "osr_held", "chop")
B_MARGIN = 10e-9

# slave latch of each flip-flop cell, the node that follows Q and the one that follows its complement.
# every run starts with the clock low, where the master follows D, so only the slave holds state
SLAVES = {"sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", "a_1283_21#"),
          "sky130_fd_sc_hd__dfstp_1": ("a_1032_413#", "a_1182_261#")}
SEQUENTIAL = re.compile(r"__(?:df|dl|edf|sdf|sdl)")
LEVEL_MARGIN = 0.1

# against 1 mV and a 1 ns step, 20 mV and 50 ns moved the logic's current by 0.25 % over nine clock
# cycles and took a third of the time points
PWL_VOLTS = 20e-3
STEP_SECONDS = 1e-9
MAX_STEP_SECONDS = 50e-9

# the cells' 2,500 transistors took three times as long with Sparse, and the .noise fault of KLU does not
# touch a transient
OPTIONS = ".option klu"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Failure(Exception):
    pass


def cell_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Failure("PDK_ROOT is not set")
    return Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def read_values(path, names):
    """Values printed by ngspice as 'name = number', or by meas with its interval after, each name once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}") from None
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise Failure(f"{path}: {name} printed {len(found)} times, expected once")
        value = float(found[0])
        if not math.isfinite(value):
            raise Failure(f"{path}: {name} is {found[0]}")
        values[name] = value
    return values


def read_waves(path, columns):
    """Time and the named columns of an ngspice wrdata file written with one scale and vector names."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}") from None
    if not lines:
        raise Failure(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise Failure(f"{path}: header does not start with time")
    missing = [name for name in columns if name not in header]
    if missing:
        raise Failure(f"{path}: no column {', '.join(missing)}")
    if len(lines) < 3:
        raise Failure(f"{path}: {len(lines) - 1} rows")

    indices = [header.index(name) for name in columns]
    times = []
    waves = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise Failure(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise Failure(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise Failure(f"{path}:{number}: {' '.join(fields)}")
        if times and values[0] < times[-1]:
            raise Failure(f"{path}:{number}: time {values[0]:g} goes back")
        # ngspice can write a breakpoint twice, and a pwl source takes each time once
        if times and values[0] == times[-1]:
            for name, index in zip(columns, indices):
                waves[name][-1] = values[index]
            continue
        times.append(values[0])
        for name, index in zip(columns, indices):
            waves[name].append(values[index])
    return times, waves


def pwl(times, values, tolerance=None):
    """Fewest corners that keep every sample within tolerance, by the swinging-door method."""
    tolerance = PWL_VOLTS if tolerance is None else tolerance
    if len(times) != len(values) or len(times) < 2:
        raise Failure("a waveform needs two samples or more")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise Failure("waveform times must rise")

    corners = [(times[0], values[0])]
    anchor_time, anchor_value = corners[0]
    lower, upper = -math.inf, math.inf
    last = times[0]
    for time_point, value in zip(times[1:], values[1:]):
        span = time_point - anchor_time
        low = (value - tolerance - anchor_value) / span
        high = (value + tolerance - anchor_value) / span
        if max(lower, low) > min(upper, high):
            # the door closes, so the segment ends at the previous sample on the middle slope
            slope = (lower + upper) / 2
            end_value = anchor_value + slope * (last - anchor_time)
            corners.append((last, end_value))
            anchor_time, anchor_value = last, end_value
            span = time_point - anchor_time
            lower = (value - tolerance - anchor_value) / span
            upper = (value + tolerance - anchor_value) / span
        else:
            lower, upper = max(lower, low), min(upper, high)
        last = time_point

    slope = (lower + upper) / 2
    corners.append((times[-1], anchor_value + slope * (times[-1] - anchor_time)))
    return corners


def value_at(corners, time_point):
    for (first_time, first_value), (next_time, next_value) in zip(corners, corners[1:]):
        if first_time <= time_point <= next_time:
            return first_value + (next_value - first_value) * (time_point - first_time) / (next_time - first_time)
    raise Failure(f"time {time_point:g} is outside the waveform")


def pwl_text(corners, offset):
    """An ngspice pwl of the corners from offset on, with time counted from offset."""
    points = [(time_point - offset, value) for time_point, value in corners if time_point >= offset]
    if not points:
        raise Failure(f"time {offset:g} is after the waveform")
    if points[0][0] > 0:
        points.insert(0, (0.0, value_at(corners, offset)))
    text = [f"{time_point:.9e} {value:.6f}" for time_point, value in points]
    lines = [" ".join(text[index:index + 4]) for index in range(0, len(text), 4)]
    return "pwl(\n+ " + "\n+ ".join(lines) + ")"


def subcircuit_pins(path):
    try:
        text = Path(path).read_text().replace("\n+", " ")
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}; run make gates") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == SUBCKT:
            return fields[2:]
    raise Failure(f"{path}: no subcircuit {SUBCKT}")


def flip_flops(path):
    """Instance, cell and Q net of every sequential cell in the gate netlist."""
    try:
        text = Path(path).read_text().replace("\n+", " ")
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}; run make gates") from None
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 3 or not fields[0].lower().startswith("x") or not SEQUENTIAL.search(fields[-1]):
            continue
        if fields[-1] not in SLAVES:
            raise Failure(f"{path}: {fields[0]} is a {fields[-1]}, whose latch nodes are not known here")
        found.append((fields[0], fields[-1], fields[-2]))
    if not found:
        raise Failure(f"{path}: no flip-flops")
    return found


def register_nets(path, name):
    """Nets of a register's bits, least significant first, named as logic/netlist.py names them."""
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}; run make gates") from None
    except json.JSONDecodeError as error:
        raise Failure(f"{path}: {error}") from None
    modules = [module for module in design.get("modules", {}).values() if "top" in module.get("attributes", {})]
    if len(modules) != 1:
        raise Failure(f"{path}: {len(modules)} top modules, expected 1")
    entry = modules[0].get("netnames", {}).get(name)
    if not entry:
        raise Failure(f"{path}: no net {name}")
    bits = entry["bits"]
    if not all(isinstance(bit, int) for bit in bits):
        raise Failure(f"{path}: {name} has constant bits")
    if name in modules[0].get("ports", {}):
        return [name] if len(bits) == 1 else [f"{name}{index}" for index in range(len(bits))]
    return [f"n{bit}" for bit in bits]


def node(net, pins):
    return net if net in pins else f"xlogic.{net}"


def crossings(times, values, level):
    """Rising and falling crossings of level, interpolated between samples."""
    rising, falling = [], []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level) == (after < level):
            continue
        moment = times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
        (rising if after >= level else falling).append(moment)
    return rising, falling


def quiet_points(times, clock, level, after):
    """Middle of the low phase ahead of each rising clock edge after a moment, so entry k follows k edges."""
    rising, falling = crossings(times, clock, level)
    points = []
    for earlier, edge in zip([-math.inf] + rising, rising):
        if edge <= after:
            continue
        falls = [moment for moment in falling if earlier < moment < edge]
        if not falls:
            raise Failure(f"the clock rose at {edge:g} s without falling since {earlier:g} s")
        points.append((falls[-1] + edge) / 2)
    return points


def charge(name, first, last):
    """Charge drawn from vccd over a window, and the mean vccd there."""
    # meas avg leaves out the part steps at both ends of its window, up to 1 % over a few cycles at the
    # 50 ns maximum step, where integ interpolates them
    return [f"meas tran {name}_charge integ i(vccd) from={first:.9e} to={last:.9e}",
            f"meas tran {name}_vccd avg v(vccd) from={first:.9e} to={last:.9e}"]


def done_measures(end):
    """Rise of done, and the result register 10 ns before the end."""
    lines = ["let half = v(vccd)[0] / 2",
             "meas tran logic_done when v(done)=half rise=1",
             "let logic_count = 0"]
    for bit in range(COUNT_BITS):
        lines += [f"meas tran count_level find v(count{bit}) at={end - DONE_SECONDS / 2:.9e}",
                  f"let logic_count = logic_count + {2 ** bit} * (count_level gt half)"]
    return lines + ["print logic_count"]


DONE_SAVES = ("v(done)", *(f"v(count{bit})" for bit in range(COUNT_BITS)))


def deck(header, times, waves, start, stop, measures, saves=(), initial=None):
    """The gate netlist driven by the deck's waveforms from start, measures in time counted from there."""
    pins = subcircuit_pins(GATES)
    expected = {"vccd", "vss", *INPUTS.values(), *OUTPUTS}
    if set(pins) != expected or len(pins) != len(expected):
        raise Failure(f"{GATES}: pins {' '.join(pins)} differ from {' '.join(sorted(expected))}")

    lines = ["guardtherm logic power: gate netlist of the logic driven by the channel's waveforms",
             f".include {header}",
             f".include {cell_library()}",
             f".include {GATES}",
             OPTIONS,
             "",
             "* supply and pins as the channel drove them",
             f"vccd vccd 0 {pwl_text(pwl(times, waves[SUPPLY]), start)}"]
    for column, pin in INPUTS.items():
        lines.append(f"v{pin} {pin}_source 0 {pwl_text(pwl(times, waves[column]), start)}")
        lines.append(f"r{pin} {pin}_source {pin} {SOURCE_OHMS:g}")

    lines += ["", "* logic", f"xlogic {' '.join('0' if pin == 'vss' else pin for pin in pins)} {SUBCKT}"]
    lines += [f"c{pin} {pin} 0 {LOAD_FARADS:g}" for pin in OUTPUTS]
    if initial:
        lines += ["", "* registers carried over"]
        lines += [f".ic v({name})={volts:.4f}" for name, volts in initial.items()]

    lines += ["", ".control",
              "save " + " ".join(("i(vccd)", "v(vccd)", *saves)),
              f"tran {STEP_SECONDS:g} {stop - start:.9e} 0 {MAX_STEP_SECONDS:g}",
              *measures,
              "rusage traniter tranpoints", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text, names, stem="logic"):
    folder = Path(folder)
    deck_path, log_path = folder / f"{stem}.sp", folder / f"{stem}.log"
    deck_path.write_text(text)
    began = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - began
    if result.returncode != 0:
        raise Failure(f"ngspice exited with {result.returncode}; see {log_path}")
    errors = [line.strip() for line in open(log_path) if "error" in line.lower()]
    if errors:
        raise Failure(f"ngspice reported {errors[0]!r}; see {log_path}")
    return read_values(log_path, names), seconds


def environment():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise Failure("SIGNOFF_DIR not set; the post script runs under signoff")
    folder = Path(name).resolve()
    return folder, header_of(folder, os.environ.get("SIGNOFF_HEADER") or folder / "header.spice")


def header_of(folder, header):
    try:
        return post_header(folder, header)
    except SystemExit as error:
        raise Failure(str(error)) from None


def row_corners(figure, limits=LIMITS):
    """Corners at which some row of the specification judges the figure."""
    try:
        specification = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{limits}: {error}") from None
    every = [corner["name"] for corner in specification.get("corner", [])]
    rows = [row for row in specification.get("spec", []) if row.get("figure") == figure]
    if not rows:
        raise Failure(f"{limits}: no row judges {figure}")
    return {corner for row in rows for corner in row.get("corners", every)}


def chain_inputs(source):
    window = read_values(Path(source) / WINDOW, ("t_pd", "t_done", "analog_uw"))
    times, waves = read_waves(Path(source) / WAVES, (*INPUTS, SUPPLY))
    return window, times, waves


def covered(source, times, start, stop):
    if not times[0] <= start < stop <= times[-1]:
        raise Failure(f"{Path(source) / WAVES}: {times[0]:g} to {times[-1]:g} s does not hold {start:g} to {stop:g} s")


def done_offset(values, start, window):
    late = values["logic_done"] + start - window["t_done"]
    if abs(late) > DONE_SECONDS / 2:
        raise Failure(f"the gate netlist's done rose {late * 1e9:.1f} ns from the deck's")
    return late


def chain_full(source, folder, header):
    """Logic power over one simulation from pd release to done."""
    window, times, waves = chain_inputs(source)
    start = window["t_pd"] - LEAD_SECONDS
    stop = window["t_done"] + DONE_SECONDS
    covered(source, times, start, stop)

    measures = charge("logic", window["t_pd"] - start, window["t_done"] - start) + done_measures(stop - start)
    text = deck(header, times, waves, start, stop, measures, DONE_SAVES)
    values, seconds = simulate(folder, text, ("logic_charge", "logic_vccd", "logic_done", "logic_count"))
    late = done_offset(values, start, window)

    logic_uw = -values["logic_charge"] * values["logic_vccd"] / (window["t_done"] - window["t_pd"]) * 1e6
    return {"logic_uw": logic_uw, "active_uw": window["analog_uw"] + logic_uw,
            "logic_count": values["logic_count"], "logic_done_ns": late * 1e9, "logic_minutes": seconds / 60}


def register_levels(values, flops, half, stem):
    levels = {}
    for instance, _, net in flops:
        volts = values[f"q_{instance}"]
        if LEVEL_MARGIN * 2 * half < volts < (1 - LEVEL_MARGIN) * 2 * half:
            raise Failure(f"{instance} ({net}) stood at {volts:.3f} V at the end of {stem}")
        levels[instance] = volts > half
    return levels


def read_register(levels, owner, nets):
    return sum(1 << bit for bit, net in enumerate(nets) if levels[owner[net]])


def write_register(levels, owner, nets, value):
    if not 0 <= value < 1 << len(nets):
        raise Failure(f"{value} does not fit the {len(nets)} bits of {' '.join(nets)}")
    for bit, net in enumerate(nets):
        levels[owner[net]] = bool(value >> bit & 1)


def slave_states(levels, flops, rail):
    """Initial conditions that put every slave latch at its register level."""
    initial = {}
    for instance, cell, _ in flops:
        follower, complement = SLAVES[cell]
        initial[f"xlogic.{instance}.{follower}"] = rail if levels[instance] else 0.0
        initial[f"xlogic.{instance}.{complement}"] = 0.0 if levels[instance] else rail
    return initial


def sampled_ones(corners, edges, half):
    """How many of the clock edges find b high, each with b steady for B_MARGIN either side."""
    ones = 0
    for edge in edges:
        levels = {value_at(corners, edge + offset) > half for offset in (-B_MARGIN, 0.0, B_MARGIN)}
        if len(levels) != 1:
            raise Failure(f"b changes within {B_MARGIN * 1e9:g} ns of the clock edge at {edge:g} s")
        ones += levels.pop()
    return ones


def chain_short(source, folder, header):
    """Logic power from a settle window and a counting window, the registers carried from run to run."""
    window, times, waves = chain_inputs(source)
    t_pd, t_done = window["t_pd"], window["t_done"]
    supply = pwl(times, waves[SUPPLY])
    half = value_at(supply, t_pd) / 2
    quiet = quiet_points(times, waves["v(clkg)"], half, t_pd)
    edges = [edge for edge in crossings(times, waves["v(clkg)"], half)[0] if edge > t_pd]
    pins = subcircuit_pins(GATES)
    flops = flip_flops(GATES)
    owner = {net: instance for instance, _, net in flops}
    nets = {name: register_nets(DESIGN, name) for name in REGISTERS}
    for name, bits in nets.items():
        if not all(net in owner for net in bits):
            raise Failure(f"{GATES}: the nets of {name} ({' '.join(bits)}) are not all flip-flop outputs")

    def run(stem, begin, end, initial, measures, names, read_at=None, saves=()):
        """One run from begin to end, with every register read at read_at if given."""
        covered(source, times, begin, end)
        if read_at is not None:
            probes = {instance: node(net, pins) for instance, _, net in flops}
            measures = measures + [f"meas tran q_{instance} find v({probe}) at={read_at - begin:.9e}"
                                   for instance, probe in probes.items()]
            saves = (*saves, *(f"v({probe})" for probe in probes.values() if f"v({probe})" not in saves))
            names = (*names, *(f"q_{instance}" for instance in probes))
        text = deck(header, times, waves, begin, end, measures, saves, initial)
        values, seconds = simulate(folder, text, names, stem)
        levels = register_levels(values, flops, half, stem) if read_at is not None else None
        return values, levels, seconds

    # pd release through the settle window
    settle_first, settle_last = SETTLE_START, SETTLE_START + SETTLE_WINDOW
    if len(quiet) <= settle_last:
        raise Failure(f"{Path(source) / WAVES}: {len(quiet)} clock cycles after pd release")
    begin = t_pd - LEAD_SECONDS
    measures = (charge("settle_run", t_pd - begin, quiet[settle_last] - begin)
                + charge("settle", quiet[settle_first] - begin, quiet[settle_last] - begin))
    settle, levels, settle_seconds = run(
        "logic_settle", begin, quiet[settle_last] + DONE_SECONDS, None, measures,
        ("settle_run_charge", "settle_run_vccd", "settle_charge", "settle_vccd"), quiet[settle_last])

    # the last settle cycles and the first counting cycles, the counter moved on
    counted = read_register(levels, owner, nets["cycles"])
    entry_first = settle_last + SETTLE_CYCLES - TAKEOVER - counted
    entry_last = entry_first + TAKEOVER + ENTRY_CYCLES
    if not settle_last < entry_first < entry_last < len(quiet):
        raise Failure(f"the settle counter read {counted} after {settle_last} clock edges")
    write_register(levels, owner, nets["cycles"], SETTLE_CYCLES - TAKEOVER)
    begin = quiet[entry_first]
    entry, levels, entry_seconds = run(
        "logic_entry", begin, quiet[entry_last] + DONE_SECONDS, slave_states(levels, flops, value_at(supply, begin)),
        charge("entry", 0, quiet[entry_last] - begin), ("entry_charge", "entry_vccd"), quiet[entry_last])

    # the deck's done must follow the edge at which the counter reaches the conversion length
    cycles = read_register(levels, owner, nets["cycles"])
    length = 1 << read_register(levels, owner, nets["osr_held"])
    last_edge = entry_last + length - cycles - 1
    if last_edge >= len(edges) or abs(edges[last_edge] - t_done) > DONE_SECONDS:
        raise Failure(f"the deck's done at {t_done:g} s is not at the clock edge {length - cycles} cycles after "
                      f"the counting run read its counter at {cycles}")

    # the counting window and done, with the counter, the result and chop moved on
    counting_first = last_edge - COUNT_WINDOW
    if counting_first <= entry_last:
        raise Failure(f"a counting window of {COUNT_WINDOW} cycles does not fit {length} cycles")
    ones = sampled_ones(pwl(times, waves["v(b)"]), edges[entry_last:counting_first], half)
    write_register(levels, owner, nets["count"], read_register(levels, owner, nets["count"]) + ones)
    write_register(levels, owner, nets["cycles"], cycles + counting_first - entry_last)
    # chop rises once the counter reaches half the conversion length
    if cycles + counting_first - entry_last >= length // 2:
        write_register(levels, owner, nets["chop"], 1)
    begin = quiet[counting_first]
    measures = (charge("counting", 0, quiet[last_edge] - begin) + charge("final", 0, t_done - begin)
                + done_measures(t_done + DONE_SECONDS - begin))
    counting, _, counting_seconds = run(
        "logic_counting", begin, t_done + DONE_SECONDS, slave_states(levels, flops, value_at(supply, begin)),
        measures, ("counting_charge", "counting_vccd", "final_charge", "final_vccd", "logic_done", "logic_count"),
        saves=DONE_SAVES)
    late = done_offset(counting, begin, window)

    # simulated stretches as they are, and each window stretched over the cycles skipped after it
    settle_skipped = (quiet[entry_first] - quiet[settle_last]) / (quiet[settle_last] - quiet[settle_first])
    counting_skipped = (quiet[counting_first] - quiet[entry_last]) / (quiet[last_edge] - quiet[counting_first])
    joules = -(settle["settle_run_charge"] * settle["settle_run_vccd"]
               + settle["settle_charge"] * settle["settle_vccd"] * settle_skipped
               + entry["entry_charge"] * entry["entry_vccd"]
               + counting["counting_charge"] * counting["counting_vccd"] * counting_skipped
               + counting["final_charge"] * counting["final_vccd"])
    logic_uw = joules / (t_done - t_pd) * 1e6
    return {"logic_uw": logic_uw, "active_uw": window["analog_uw"] + logic_uw,
            "logic_count": counting["logic_count"], "logic_done_ns": late * 1e9,
            "logic_minutes": (settle_seconds + entry_seconds + counting_seconds) / 60}


def chain():
    """Logic power from pd release to done, beside the deck's analog power."""
    # the logic runs only where a row needs it, since even the short window takes minutes
    if os.environ.get("SIGNOFF_CORNER") not in row_corners("chain.active_uw"):
        return {}
    folder, header = environment()
    return chain_short(folder, folder, header)


def idle():
    """Logic current over the deck's power-down window, beside the deck's analog current."""
    folder, header = environment()
    window = read_values(folder / WINDOW, ("t_pd", "pd_from", "pd_to", "analog_pd_na"))
    times, waves = read_waves(folder / WAVES, (*INPUTS, SUPPLY))
    start = window["t_pd"] - LEAD_SECONDS
    stop = window["pd_to"]
    if not times[0] <= start < window["pd_from"] < stop <= times[-1]:
        raise Failure(f"{folder / WAVES}: {times[0]:g} to {times[-1]:g} s does not hold {start:g} to {stop:g} s")

    measures = charge("logic", window["pd_from"] - start, window["pd_to"] - start)
    values, seconds = simulate(folder, deck(header, times, waves, start, stop, measures), ("logic_charge",))
    logic_pd_na = -values["logic_charge"] / (window["pd_to"] - window["pd_from"]) * 1e9
    return {"logic_pd_na": logic_pd_na, "pd_na": window["analog_pd_na"] + logic_pd_na,
            "logic_minutes": seconds / 60}


def compare(source, out):
    """Full and short window on one chain run's saved waveforms, side by side."""
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise Failure("SPICE_USERINIT_DIR not set; ngspice needs the sign-off start-up file")
    source, out = Path(source).resolve(), Path(out).resolve()
    header = header_of(source, source / "header.spice")
    folders = {name: out / name for name in ("full", "short")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {"full": pool.submit(chain_full, source, folders["full"], header),
                "short": pool.submit(chain_short, source, folders["short"], header)}
        figures = {name: job.result() for name, job in jobs.items()}

    lines = [f"{'figure':<16}{'full':>12}{'short':>12}{'short/full - 1':>18}"]
    for name in figures["full"]:
        full, short = figures["full"][name], figures["short"][name]
        change = f"{(short / full - 1) * 100:+.3f} %" if name.endswith("_uw") else ""
        lines.append(f"{name:<16}{full:>12.6g}{short:>12.6g}{change:>18}")
    return "\n".join(lines)


def main(bench):
    try:
        figures = {"chain": chain, "idle": idle}[bench]()
    except Failure as error:
        raise SystemExit(f"{bench} post: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "window":
        raise SystemExit("usage: python3 -m logic.power window RUN_FOLDER OUT_FOLDER")
    try:
        print(compare(sys.argv[2], sys.argv[3]))
    except Failure as error:
        raise SystemExit(f"logic window: {error}") from None
