import math
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

from model.blocks import post_header

ROOT = Path(__file__).resolve().parent.parent
GATES = ROOT / "build" / "logic" / "tsense_ctrl_gates.spice"
SUBCKT = "tsense_ctrl_gates"
LIMITS = ROOT / "signoff" / "guardtherm.limits.toml"

WAVES = "logic_waves.txt"
WINDOW = "logic_window.txt"
DECK = "logic.sp"
LOG = "logic.log"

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


def deck(header, times, waves, start, stop, window, check_done):
    """The gate netlist driven by the deck's waveforms from start, with its vccd current over the window."""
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

    first, last = (moment - start for moment in window)
    end = stop - start
    lines += ["", ".control",
              "save i(vccd) v(vccd) v(done) " + " ".join(f"v(count{bit})" for bit in range(COUNT_BITS)),
              f"tran {STEP_SECONDS:g} {end:.9e} 0 {MAX_STEP_SECONDS:g}",
              f"meas tran logic_iccd avg i(vccd) from={first:.9e} to={last:.9e}",
              f"meas tran logic_vccd avg v(vccd) from={first:.9e} to={last:.9e}"]
    if check_done:
        lines += ["let half = v(vccd)[0] / 2",
                  "meas tran logic_done when v(done)=half rise=1",
                  "let logic_count = 0"]
        for bit in range(COUNT_BITS):
            lines += [f"meas tran count_level find v(count{bit}) at={end - DONE_SECONDS / 2:.9e}",
                      f"let logic_count = logic_count + {2 ** bit} * (count_level gt half)"]
        lines.append("print logic_count")
    lines += ["rusage traniter tranpoints", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text, names):
    (folder / DECK).write_text(text)
    began = time.monotonic()
    with open(folder / LOG, "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - began
    if result.returncode != 0:
        raise Failure(f"ngspice exited with {result.returncode}; see {folder / LOG}")
    errors = [line.strip() for line in open(folder / LOG) if "error" in line.lower()]
    if errors:
        raise Failure(f"ngspice reported {errors[0]!r}; see {folder / LOG}")
    return read_values(folder / LOG, names), seconds


def environment():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise Failure("SIGNOFF_DIR not set; the post script runs under signoff")
    folder = Path(name).resolve()
    try:
        return folder, post_header(folder, os.environ.get("SIGNOFF_HEADER") or folder / "header.spice")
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


def chain():
    """Logic power from pd release to done, beside the deck's analog power."""
    # the whole window takes the gate netlist about 20 minutes, so it runs only where a row needs it
    if os.environ.get("SIGNOFF_CORNER") not in row_corners("chain.active_uw"):
        return {}
    folder, header = environment()
    window = read_values(folder / WINDOW, ("t_pd", "t_done", "analog_uw"))
    times, waves = read_waves(folder / WAVES, (*INPUTS, SUPPLY))
    start = window["t_pd"] - LEAD_SECONDS
    stop = window["t_done"] + DONE_SECONDS
    if not times[0] <= start < stop <= times[-1]:
        raise Failure(f"{folder / WAVES}: {times[0]:g} to {times[-1]:g} s does not hold {start:g} to {stop:g} s")

    text = deck(header, times, waves, start, stop, (window["t_pd"], window["t_done"]), check_done=True)
    values, seconds = simulate(folder, text, ("logic_iccd", "logic_vccd", "logic_done", "logic_count"))
    late = values["logic_done"] + start - window["t_done"]
    if abs(late) > DONE_SECONDS / 2:
        raise Failure(f"the gate netlist's done rose {late * 1e9:.1f} ns from the deck's")

    logic_uw = -values["logic_iccd"] * values["logic_vccd"] * 1e6
    return {"logic_uw": logic_uw, "active_uw": window["analog_uw"] + logic_uw,
            "logic_count": values["logic_count"], "logic_done_ns": late * 1e9, "logic_minutes": seconds / 60}


def idle():
    """Logic current over the deck's power-down window, beside the deck's analog current."""
    folder, header = environment()
    window = read_values(folder / WINDOW, ("t_pd", "pd_from", "pd_to", "analog_pd_na"))
    times, waves = read_waves(folder / WAVES, (*INPUTS, SUPPLY))
    start = window["t_pd"] - LEAD_SECONDS
    stop = window["pd_to"]
    if not times[0] <= start < window["pd_from"] < stop <= times[-1]:
        raise Failure(f"{folder / WAVES}: {times[0]:g} to {times[-1]:g} s does not hold {start:g} to {stop:g} s")

    text = deck(header, times, waves, start, stop, (window["pd_from"], window["pd_to"]), check_done=False)
    values, seconds = simulate(folder, text, ("logic_iccd",))
    logic_pd_na = -values["logic_iccd"] * 1e9
    return {"logic_pd_na": logic_pd_na, "pd_na": window["analog_pd_na"] + logic_pd_na,
            "logic_minutes": seconds / 60}


def main(bench):
    try:
        figures = {"chain": chain, "idle": idle}[bench]()
    except Failure as error:
        raise SystemExit(f"{bench} post: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
