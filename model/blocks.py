import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from model import sweep
from model.converter import CLOCK_PERIOD, Arrays
from model.noise import Spectrum

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

FRONTEND = """\
.include {header}
.include {netlist}
.include {root}/ip/frontend.sp

.param supply={supply}
vdd vdda 0 {{supply}}
vpd pd 0 0
xfe vdda 0 pd vgp v1 v2 vs vref iamp iota frontend

* int_ota bias input, stand-in
xota iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the input arrays take Cvs vs a cycle from vs, and MN2 refills vs from the v2 branch, so the sampled
* level is swept with that charge drawn from v2 as a current
gsampled v2 0 vs 0 {load:.6g}

* the zero-current state is also a dc solution, so the operating point starts from a seed near the
* running one. nodes hung from vdda follow the supply.
.nodeset v(v1)=0.45 v(v2)=0.45 v(vref)=0.45 v(vs)=0.065 v(vgp)={{supply-1.09}} v(iamp)={{supply-1.02}} v(iota)={{supply-1.08}} v(xfe.ikick)=0.49 v(xfe.tail)=0.127 v(xfe.n1)={{supply-1.14}} v(xfe.d1)={{supply-1.13}} v(xfe.xamp.outs)=0.09 v(xfe.xcore.nbias)=0.7 v(xfe.xcore.en)=0 v(xfe.xcore.armed)=0
"""

SWEEP_DECK = """\
guardtherm model: front-end dvgs and vgs1 over temperature at each supply
{frontend}
* the default reltol leaves vs scattered by tens of microvolts from one point to the next
.option reltol=1e-6 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vs) v(vref) v(v1) v(v2)
{sweeps}
.endc
.end
"""

# a sweep that fails leaves no plot behind, so wrdata cannot write the previous supply's data
SWEEP = """\
destroy all
alterparam supply={supply}
reset
dc temp {first:g} {last:g} {step:g}
wrdata {file} v(vs) v(vref) v(v1) v(v2)"""

# klu breaks .noise, so the sparse solver is selected
NOISE_DECK = """\
guardtherm model: front-end noise on vs and vref
{frontend}
.option sparse
vin in 0 dc 0 ac 1
rin in 0 1k noisy=0

.control
set wr_singlescale
option numdgt=9
{analyses}
.endc
.end
"""

NOISE = """\
option temp={temp:g}
op
print v(vs) v(vref) v(v1) v(v2)
noise v(vs) vin dec 10 {low:g} {high:g}
setplot previous
wrdata {vs_file} onoise_spectrum
noise v(vref) vin dec 10 {low:g} {high:g}
setplot previous
wrdata {vref_file} onoise_spectrum"""

OTA_DECK = """\
guardtherm model: int_ota gain, offset, closed-loop bandwidth and input noise in the integrating phase
.include {header}
.include {netlist}
.option sparse

vdd vdda 0 {{vdd}}
vddref vddref 0 {{vdd}}

* front-end sink stand-in, about 1 ua out of ibias
rref vddref nref 1.15meg
xmref1 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref2 ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 held with b = 1, integrator out of reset
vpd pd 0 0
vchop chop 0 0
vp1 p1 0 0
vp1b p1b 0 {{vdd}}
vp1d p1d 0 0
vp1db p1db 0 {{vdd}}
vp2 p2 0 {{vdd}}
vp2b p2b 0 0
vp2d p2d 0 {{vdd}}
vp2db p2db 0 0
vfb1 fb1 0 0
vfb1b fb1b 0 {{vdd}}
vfb2 fb2 0 {{vdd}}
vfb2b fb2b 0 0
vrsti rsti 0 0
vrstib rstib 0 {{vdd}}
vvs vs 0 0.065
vvref vref 0 0.45

* the probe sits in series with the ota's positive input, so noise referred to it is the ota's own
vprobe sump inp dc 0 ac 1
xota vdda 0 pd ibias inp sumn outp outn vcm chop p1 p1b p2 p2b int_ota
xsample vdda 0 vs vref vcm sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib sampler

* dc paths: the summing nodes and the common-mode control node float between refreshes, so noiseless
* resistances set their levels. the offset is read with the outputs tied back to the inputs, because the
* switches' leakage through 1e12 ohm moves the outputs by tens of millivolts under mismatch.
rdcp sump outn 1e12 noisy=0
rdcn sumn outp 1e12 noisy=0
bcm vcset 0 v = v(xota.vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcm vcset xota.vc 1e9 noisy=0

* comparator load
cloadp outp 0 5f
cloadn outn 0 5f

.control
set wr_singlescale
option numdgt=9
{analyses}
.endc
.end
"""

OTA = """\
option temp={temp:g}
alter rdcp = 1
alter rdcn = 1
op
let ota_offset = v(outp) - v(outn)
let ota_vcm = v(vcm)
print ota_offset ota_vcm
alter rdcp = 1e12
alter rdcn = 1e12
ac dec 10 10 100meg
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(sumn)))
let closed_db = db(v(outp) - v(outn))
meas ac gain_low find gain_db at=10
meas ac closed_mid find closed_db at=10k
let corner_db = closed_mid - 3
meas ac bandwidth when closed_db=corner_db fall=1
let ota_gain_db = gain_low
let ota_bandwidth = bandwidth
print ota_gain_db ota_bandwidth
{noise}"""

OTA_NOISE = """\
noise v(outp,outn) vprobe dec 10 {low:g} {high:g}
setplot previous
wrdata {file} inoise_spectrum"""

ARRAYS_DECK = """\
guardtherm model: sampler capacitances as each array meets its summing node
.include {header}
.include {netlist}

vdd vdda 0 {{vdd}}
vp1 p1 0 0
vp1b p1b 0 {{vdd}}
vp1d p1d 0 {{vdd}}
vp1db p1db 0 0
vp2 p2 0 {{vdd}}
vp2b p2b 0 0
vp2d p2d 0 0
vp2db p2db 0 {{vdd}}
vfb1 fb1 0 0
vfb1b fb1b 0 {{vdd}}
vfb2 fb2 0 {{vdd}}
vfb2b fb2b 0 0
vrsti rsti 0 0
vrstib rstib 0 {{vdd}}

vvs vs 0 dc 0.065 ac 0
vvref vref 0 dc 0.45 ac 0
vvcm vcm 0 0.95
voutp outp 0 dc 0.95 ac 0
voutn outn 0 dc 0.95 ac 0
vsump sump 0 0.95
vsumn sumn 0 0.95
xsample vdda 0 vs vref vcm sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib sampler

.control
* fb2 and p1d: five_p and four_n on vref, input_p on vs
alter vvref acmag = 1
ac lin 1 1e6 1e6
let five_p = abs(imag(i(vsump))) / 6.283185307e6
let four_n = abs(imag(i(vsumn))) / 6.283185307e6
print five_p four_n
alter vvref acmag = 0
alter vvs acmag = 1
ac lin 1 1e6 1e6
let input_p = abs(imag(i(vsump))) / 6.283185307e6
let vs_load_p = abs(imag(i(vvs))) / 6.283185307e6
print input_p vs_load_p
alter vvs acmag = 0

* integrating capacitors, each from an output to the opposite summing node
alter voutn acmag = 1
ac lin 1 1e6 1e6
let integrating_p = abs(imag(i(vsump))) / 6.283185307e6
print integrating_p
alter voutn acmag = 0
alter voutp acmag = 1
ac lin 1 1e6 1e6
let integrating_n = abs(imag(i(vsumn))) / 6.283185307e6
print integrating_n
alter voutp acmag = 0

* fb1 and p2d: four_p and five_n on vref, input_n on vs
alter vfb1 dc = {vdd}
alter vfb1b dc = 0
alter vfb2 dc = 0
alter vfb2b dc = {vdd}
alter vp1d dc = 0
alter vp1db dc = {vdd}
alter vp2d dc = {vdd}
alter vp2db dc = 0
alter vvref acmag = 1
ac lin 1 1e6 1e6
let four_p = abs(imag(i(vsump))) / 6.283185307e6
let five_n = abs(imag(i(vsumn))) / 6.283185307e6
print four_p five_n
alter vvref acmag = 0
alter vvs acmag = 1
ac lin 1 1e6 1e6
let input_n = abs(imag(i(vsumn))) / 6.283185307e6
let vs_load_n = abs(imag(i(vvs))) / 6.283185307e6
print input_n vs_load_n

* both input arrays off vs: what stays on vs is not charged each cycle
alter vp2d dc = 0
alter vp2db dc = {vdd}
ac lin 1 1e6 1e6
let vs_fixed = abs(imag(i(vvs))) / 6.283185307e6
print vs_fixed
.endc
.end
"""

COMPARATOR_DECK = """\
guardtherm model: comparator trip point from a slow differential ramp, strobed at 10 MHz
.include {header}
.include {netlist}

vdd vdda 0 {{vdd}}
vstb stb_src 0 pulse(0 {{vdd}} 50n 1n 1n 48n 100n)
rstb stb_src stb 1k

* common mode near vcm, difference from -50 to +50 mV, 2 mV a strobe
vcm cm 0 0.95
vdiff diff 0 pwl(0 -0.05 5.05u 0.05)
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5
xcmp vdda 0 inp inn stb q qb comparator
cq q 0 5f
cqb qb 0 5f

.control
tran 2n 5.1u
let half = {vdd} / 2
meas tran q_start find v(q) at=90n
meas tran t_flip when v(q)=half rise=1 td=100n
let strobe = 50n + 100n * floor((t_flip - 50n) / 100n)
meas tran comparator_trip find v(diff) at=strobe
print q_start comparator_trip
.endc
.end
"""

DEPARTURE_DECK = """\
guardtherm model: end-of-phase vs and vref against dc with the sampler clocked
{frontend}
vccd vccd 0 {{supply}}
vclk clk_src 0 pulse(0 {{supply}} 0 2n 2n 248n 500n)
rclk clk_src clk 1k
vrun run 0 {{supply}}
vrst rst 0 0

* decisions alternate, so both feedback arrays switch
vb b_src 0 pulse(0 {{supply}} 10n 2n 2n 498n 1000n)
rb b_src b 2k

xclk vdda vccd 0 clk pd run rst b clkg p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib stb clkgen
xsample vdda 0 vs vref vcm sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib sampler

* integrator input held at its common mode
vvcm vcm 0 0.95
vsump sump 0 0.95
vsumn sumn 0 0.95
voutp outp 0 0.95
voutn outn 0 0.95

.control
save v(vs) v(vref) v(p1d) v(p2d) v(fb2)
tran 2n 12.2u
let half = {supply} / 2
let vs_dc = v(vs)[0]
let vref_dc = v(vref)[0]

* end-of-phase samples from 10 us, read 5 ns before each bottom-plate edge. the loop takes about 8 us
* to settle to the switching, and at 4 to 6 us vs's departure read 15 % low
let vs_p1 = 0
let vs_p2 = 0
let vref_p1 = 0
let vref_p2 = 0
foreach n 1 2 3 4
  meas tran edge when v(p1d)=half fall=$n td=10u
  let before = edge - 5n
  meas tran sample find v(vs) at=$&before
  let vs_p1 = vs_p1 + sample / 4
  meas tran sample find v(vref) at=$&before
  let vref_p1 = vref_p1 + sample / 4
  meas tran edge when v(p2d)=half fall=$n td=10u
  let before = edge - 5n
  meas tran sample find v(vs) at=$&before
  let vs_p2 = vs_p2 + sample / 4
end
foreach n 1 2
  meas tran edge when v(fb2)=half fall=$n td=10u
  let before = edge - 5n
  meas tran sample find v(vref) at=$&before
  let vref_p2 = vref_p2 + sample / 2
end

* the input arrays take vs at both phase ends, the 5c arrays vref at the end of phase 2 and the 4c arrays at the end of phase 1
let vs_departure = (vs_p1 + vs_p2) / (2 * vs_dc) - 1
let vref_departure = (5 * vref_p2 - 4 * vref_p1) / vref_dc - 1
print vs_dc vref_dc vs_departure vref_departure
.endc
.end
"""


class SimulationError(Exception):
    pass


def environment(bench, names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED")):
    """The signoff variables that a command bench or post script needs, as strings; exits if any is missing."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set; the bench runs under signoff")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name in found and not Path(found[name]).is_file():
            raise SystemExit(f"{bench}: {found[name]} does not exist")
    return found


def post_header(folder, header):
    """The corner's header for a deck's post script.

    signoff 1.6c names header.spice in $SIGNOFF_HEADER for a post script but writes no such file, so
    the lines that it put ahead of the cells in the deck it ran (run.sp) are copied into one.
    """
    header = Path(header)
    if header.is_file():
        return header
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise SystemExit(f"post: neither {header} nor {deck} exists")
    lines = deck.read_text().splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise SystemExit(f"post: {deck} has no '.include cells.spice' line after its header") from None
    corner = lines[:end]
    for line in corner[1:]:
        if not line.startswith(("*", ".param", ".include", ".lib", ".option", ".temp")):
            raise SystemExit(f"post: {line!r} ahead of the cells in {deck} is not a model, parameter or option line")
    if not any(line.startswith(".temp ") for line in corner) or not any(".include" in line for line in corner):
        raise SystemExit(f"post: the lines ahead of the cells in {deck} hold no models and temperature")
    copy = Path(folder) / "post_header.spice"
    copy.write_text("\n".join(corner) + "\n")
    return copy


def number(bench, name, text):
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"{bench}: {name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise SystemExit(f"{bench}: {name} is {text!r}")
    return value


def run(folder, name, deck):
    """Write and run one deck in folder, failing on any ngspice error."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}; see {log_path}")
    errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
    if errors:
        raise SimulationError(f"{name}: ngspice reported {errors[0]!r}; see {log_path}")
    return text


def values(text, names, source="log"):
    """The last printed 'name = number' of each name."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
        if not matches:
            raise SimulationError(f"{source}: no value printed for {name}")
        if not re.fullmatch(NUMBER, matches[-1]):
            raise SimulationError(f"{source}: {name} = {matches[-1]} is not a number")
        value = float(matches[-1])
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} = {matches[-1]}")
        found[name] = value
    return found


def read_spectrum(path):
    """A wrdata file of one noise density in V/sqrt(Hz), returned in V^2/Hz."""
    frequencies = []
    densities = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
                raise SimulationError(f"{path}:{number}: expected frequency and density, got {line.strip()!r}")
            frequencies.append(float(fields[0]))
            densities.append(float(fields[1]) ** 2)
    try:
        return Spectrum(tuple(frequencies), tuple(densities))
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None


def frontend(header, netlist, supply, load=0.0):
    return FRONTEND.format(header=header, netlist=netlist, root=ROOT, supply=supply, load=load)


def sampled_load(arrays):
    """Mean current per volt of vs that the two input arrays draw, each charged to vs once a cycle."""
    if not arrays.at_vs > 0.0:
        raise SimulationError("arrays: no capacitance of the input arrays as seen from vs")
    return arrays.at_vs / CLOCK_PERIOD


def sweep_file(supply, name="sweep"):
    return f"{name}_{supply:g}.txt"


def frontend_sweeps(folder, header, netlist, supplies, temps=sweep.TEMPS, load=0.0, name="sweep"):
    """Running points of the front end over temperature at each supply, with the sampled load in siemens."""
    step = temps[1] - temps[0]
    sweeps = "\n".join(SWEEP.format(supply=supply, first=temps[0], last=temps[-1], step=step,
                                    file=sweep_file(supply, name)) for supply in supplies)
    for supply in supplies:
        (Path(folder) / sweep_file(supply, name)).unlink(missing_ok=True)
    run(folder, name, SWEEP_DECK.format(frontend=frontend(header, netlist, supplies[0], load), sweeps=sweeps))
    try:
        points = [point for supply in supplies
                  for point in sweep.read_sweep(Path(folder) / sweep_file(supply, name), supply, temps)]
    except (OSError, ValueError) as error:
        raise SimulationError(str(error)) from None
    stopped = [point for point in points if not point.running]
    if stopped:
        point = stopped[0]
        raise SimulationError(f"front end not running at {len(stopped)} points, first at {point.vdd:g} V, "
                              f"{point.temp:g} C (vs = {point.vs * 1e3:.3f} mV)")
    return points


def frontend_noise(folder, header, netlist, supply, temps, low=0.1, high=1e6):
    """.noise of vs and vref at each temperature: {temp: {'vs': Spectrum, 'vref': Spectrum}}."""
    analyses = "\n".join(NOISE.format(temp=temp, low=low, high=high, vs_file=f"noise_vs_{temp:g}.txt",
                                      vref_file=f"noise_vref_{temp:g}.txt") for temp in temps)
    text = run(folder, "frontend_noise", NOISE_DECK.format(frontend=frontend(header, netlist, supply),
                                                           analyses=analyses))
    operating = re.findall(rf"^v\(vs\)\s*=\s*({NUMBER})\s*$", text, flags=re.MULTILINE)
    if len(operating) != len(temps):
        raise SimulationError(f"frontend_noise: {len(operating)} operating points printed, {len(temps)} expected")
    for temp, vs in zip(temps, operating):
        if float(vs) < 0.03:
            raise SimulationError(f"frontend_noise: front end not running at {temp:g} C (vs = {vs} V)")
    return {temp: {"vs": read_spectrum(Path(folder) / f"noise_vs_{temp:g}.txt"),
                   "vref": read_spectrum(Path(folder) / f"noise_vref_{temp:g}.txt")} for temp in temps}


@dataclass(frozen=True)
class Ota:
    gain: float
    offset: float
    bandwidth: float
    noise: object = None


def ota(folder, header, netlist, vdd, temps, noise_temps=(), low=0.1, high=1e6):
    """int_ota at each temperature: {temp: Ota}, with its input noise where asked."""
    blocks = []
    for temp in temps:
        noise = OTA_NOISE.format(low=low, high=high, file=f"noise_ota_{temp:g}.txt") if temp in noise_temps else ""
        blocks.append(OTA.format(temp=temp, noise=noise))
    text = run(folder, "ota", OTA_DECK.format(header=header, netlist=netlist, vdd=vdd, analyses="\n".join(blocks)))

    names = ("ota_offset", "ota_gain_db", "ota_bandwidth")
    printed = {name: re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE) for name in names}
    for name, found in printed.items():
        if len(found) != len(temps):
            raise SimulationError(f"ota: {len(found)} values of {name}, {len(temps)} expected")
    result = {}
    for index, temp in enumerate(temps):
        numbers = values("\n".join(f"{name} = {printed[name][index]}" for name in names), names, "ota")
        if numbers["ota_gain_db"] < 20.0:
            raise SimulationError(f"ota: gain of {numbers['ota_gain_db']:.1f} dB at {temp:g} C, not running")
        spectrum = read_spectrum(Path(folder) / f"noise_ota_{temp:g}.txt") if temp in noise_temps else None
        result[temp] = Ota(10.0 ** (numbers["ota_gain_db"] / 20.0), numbers["ota_offset"],
                           numbers["ota_bandwidth"], spectrum)
    return result


ARRAY_NAMES = ("input_p", "input_n", "five_p", "four_p", "five_n", "four_n", "integrating_p", "integrating_n")


def arrays(folder, header, netlist, vdd):
    text = run(folder, "arrays", ARRAYS_DECK.format(header=header, netlist=netlist, vdd=vdd))
    found = values(text, (*ARRAY_NAMES, "vs_load_p", "vs_load_n"), "arrays")
    for name, value in found.items():
        if not 5e-15 < value < 1e-12:
            raise SimulationError(f"arrays: {name} = {value:.4g} F is not an array of 25 fF units")
    fixed = values(text, ("vs_fixed",), "arrays")["vs_fixed"]
    return Arrays(*(found[name] for name in ARRAY_NAMES), found["vs_load_p"] + found["vs_load_n"] - 2.0 * fixed)


def comparator(folder, header, netlist, vdd):
    """Differential input at which the comparator's decision turns to 1, in volts."""
    text = run(folder, "comparator", COMPARATOR_DECK.format(header=header, netlist=netlist, vdd=vdd))
    found = values(text, ("q_start", "comparator_trip"), "comparator")
    if found["q_start"] > vdd / 2:
        raise SimulationError("comparator: decision high at -50 mV, the ramp cannot find the trip point")
    return found["comparator_trip"]


def departure(folder, header, netlist, supply):
    """Fractional departure of the end-of-phase vs and vref from their dc values."""
    text = run(folder, "departure", DEPARTURE_DECK.format(frontend=frontend(header, netlist, supply), supply=supply))
    found = values(text, ("vs_dc", "vref_dc", "vs_departure", "vref_departure"), "departure")
    if found["vs_dc"] < 0.03:
        raise SimulationError(f"departure: front end not running (vs = {found['vs_dc']:.4g} V)")
    return found
