#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sweep, trim  # noqa: E402

DECK = """\
guardtherm trim: front-end dvgs and vgs1 over temperature at each supply
.include {header}
.include {netlist}
.include {frontend}

.param supply={trim_supply}
vdd vdda 0 {{supply}}
vpd pd 0 0
xfe vdda 0 pd vgp v1 v2 vs vref iamp iota frontend

* int_ota bias input, stand-in
xota iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the default reltol leaves vs scattered by tens of microvolts from one point to the next
.option reltol=1e-6 vntol=1e-9

* the zero-current state is also a dc solution, so each sweep starts from a seed near the running one.
* nodes hung from vdda follow the supply, because a seed left at its 1.8 v values sent the solver into
* the zero-current state at 1.62 v.
.nodeset v(v1)=0.45 v(v2)=0.45 v(vref)=0.45 v(vs)=0.065 v(vgp)={{supply-1.09}} v(iamp)={{supply-1.02}} v(iota)={{supply-1.08}} v(xfe.ikick)=0.49 v(xfe.tail)=0.127 v(xfe.n1)={{supply-1.14}} v(xfe.d1)={{supply-1.13}} v(xfe.xamp.outs)=0.09 v(xfe.xcore.nbias)=0.7 v(xfe.xcore.en)=0 v(xfe.xcore.armed)=0

.control
set num_threads=1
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


def sweep_file(supply):
    return f"sweep_{supply:g}.txt"


def deck(header, netlist):
    step = sweep.TEMPS[1] - sweep.TEMPS[0]
    sweeps = "\n".join(SWEEP.format(supply=supply, first=sweep.TEMPS[0], last=sweep.TEMPS[-1], step=step,
                                    file=sweep_file(supply))
                       for supply in trim.SUPPLIES)
    return DECK.format(header=header, netlist=netlist, frontend=ROOT / "ip" / "frontend.sp",
                       trim_supply=trim.TRIM_SUPPLY, sweeps=sweeps)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"trim: {', '.join(missing)} not set; the bench runs under signoff")
    return [Path(os.environ[name]) for name in names]


def master_curve():
    try:
        from model import master_curve
    except ImportError:
        return None
    return trim.Curve(master_curve.C0, master_curve.C1, master_curve.C2)


def main():
    folder, header, netlist = environment()
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"trim: {path} does not exist")

    (folder / "trim.sp").write_text(deck(header, netlist))
    for supply in trim.SUPPLIES:
        (folder / sweep_file(supply)).unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"trim: ngspice exited with {result.returncode}; see {folder / 'ngspice.log'}")
    errors = [line.strip() for line in open(folder / "ngspice.log") if "error" in line.lower()]
    if errors:
        raise SystemExit(f"trim: ngspice reported {errors[0]!r}; see {folder / 'ngspice.log'}")

    try:
        points = [point for supply in trim.SUPPLIES
                  for point in sweep.read_sweep(folder / sweep_file(supply), supply)]
    except (OSError, ValueError) as error:
        raise SystemExit(f"trim: {error}") from None
    sweep.write_table(folder / "sweep.csv", points)

    # a point in the zero-current state fails the run rather than being left out
    stopped = [point for point in points if not point.running]
    for point in stopped:
        print(f"trim: front end not running at {point.vdd:g} V, {point.temp:g} C "
              f"(vs = {point.vs * 1e3:.3f} mV, v2 - v1 = {(point.v2 - point.v1) * 1e3:.3f} mV)")
    if stopped:
        raise SystemExit(f"trim: {len(stopped)} of {len(points)} points not running")

    curve = master_curve()
    if curve is None:
        raise SystemExit("trim: model/master_curve.py is missing; run make master-curve")
    readings = {(point.vdd, point.temp): trim.reading(trim.bit_density(point.vs, point.vref)) for point in points}
    try:
        results = trim.figures(readings, curve)
    except ValueError as error:
        raise SystemExit(f"trim: {error}") from None
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
