#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from logic import power  # noqa: E402
from model import blocks  # noqa: E402
from model.channel import Channel  # noqa: E402
from model.frontend import fit_front_end  # noqa: E402

CYCLES = 64
FIT_TEMPS = (-10.0, -5.0, 0.0, 5.0, 10.0)


def chain_count(text):
    """The count that the chain deck printed from the result register."""
    found = re.findall(r"^count\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"chain post: {len(found)} counts printed by the chain deck, one expected")
    value = blocks.number("chain post", "count", found[0])
    if value != int(value) or not 0 <= value <= CYCLES:
        raise SystemExit(f"chain post: count {found[0]} is not a count of {CYCLES} cycles")
    return int(value)


def model_figures(folder, header, netlist, temp, supply, transistors):
    """The model's 64-cycle count from block simulations at the chain's corner, in a folder of their own."""
    blocks_folder = folder / "model"
    blocks_folder.mkdir(exist_ok=True)
    try:
        temps = tuple(temp + step for step in FIT_TEMPS)
        arrays = blocks.arrays(blocks_folder, header, netlist, supply)
        points = blocks.frontend_sweeps(blocks_folder, header, netlist, (supply,), temps)
        loaded = blocks.frontend_sweeps(blocks_folder, header, netlist, (supply,), temps,
                                        blocks.sampled_load(arrays), "sweep_sampled")
        sampled = fit_front_end(loaded)
        departure = blocks.departure(blocks_folder, header, netlist, supply)
        channel = Channel(fit_front_end(points), arrays,
                          blocks.ota(blocks_folder, header, netlist, supply, (temp,)),
                          blocks.comparator(blocks_folder, header, netlist, supply),
                          {"vs": departure["vs_departure"], "vref": departure["vref_departure"]})
    except (blocks.SimulationError, ValueError) as error:
        raise SystemExit(f"chain post: {error}") from None

    model = channel.count(supply, temp, CYCLES)
    vs, vref = channel.front.at(supply, temp)
    vs_sampled, vref_sampled = sampled.at(supply, temp)
    return {
        "model_count": model,
        "model_mu": channel.converter(temp).density(vs, vref),
        "model_diff": model - transistors,
        "vs_departure_pct": departure["vs_departure"] * 100,
        "vref_departure_pct": departure["vref_departure"] * 100,
        "vs_departure_model_pct": (vs_sampled / vs - 1.0) * 100,
        "vref_departure_model_pct": (vref_sampled / vref - 1.0) * 100,
    }


def logic_figures():
    try:
        return power.chain()
    except power.Failure as error:
        raise SystemExit(f"chain post: {error}") from None


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    for name in names:
        if not os.environ.get(name):
            raise SystemExit(f"chain post: {name} not set; the script runs under signoff")
    folder, netlist = Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"])
    header = blocks.post_header(folder, os.environ["SIGNOFF_HEADER"])
    temp = blocks.number("chain post", "SIGNOFF_TEMP", os.environ["SIGNOFF_TEMP"])
    supply = blocks.number("chain post", "SIGNOFF_VDD", os.environ["SIGNOFF_VDD"])
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"chain post: {log} does not exist")
    transistors = chain_count(log.read_text())

    # the logic's gate netlist takes far longer than the model's blocks, so both run at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        logic = pool.submit(logic_figures)
        model = pool.submit(model_figures, folder, header, netlist, temp, supply, transistors)
        figures = {**model.result(), **logic.result()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
