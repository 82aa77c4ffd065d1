import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("fe_pair", "fe_core", "fe_amp", "int_ota", "sampler", "comparator", "clkgen")
# source and drain diffusion beside each gate, about 0.3 um a side
DIFFUSION_UM = 0.6
# layout area over the devices' own area for the blocks not yet drawn
LAYOUT_FACTOR = 2.0


def subcircuits(text):
    """{name: (default parameters, instance lines)} of a SPICE file."""
    found = {}
    current = None
    for line in text.splitlines():
        card = line.split("$")[0].strip()
        lower = card.lower()
        if lower.startswith(".subckt"):
            fields = card.split()
            current = (dict(re.findall(r"(\w+)=([\w.]+)", card)), [])
            found[fields[1]] = current
        elif lower.startswith(".ends"):
            current = None
        elif current is not None and lower.startswith("x"):
            current[1].append(card)
    return found


def value(expression, parameters):
    names = {key: float(number) for key, number in parameters.items() if re.fullmatch(r"[\d.]+", str(number))}
    try:
        return float(eval(expression, {"__builtins__": {}}, names))
    except (NameError, SyntaxError, TypeError):
        raise ValueError(f"cannot evaluate {expression!r}") from None


def device_area(name, library, parameters=None):
    """MOS active area, MIM plate area and resistor body area of a subcircuit, in um^2."""
    defaults, lines = library[name]
    scope = {**defaults, **(parameters or {})}
    mos = mim = resistor = 0.0
    for line in lines:
        model = [field for field in line.split() if "=" not in field][-1]
        given = {key: text.strip("{}") for key, text in re.findall(r"(\w+)=(\{[^}]*\}|[\w.]+)", line)}
        if model in library:
            inner = device_area(model, library, {key: str(value(text, scope)) for key, text in given.items()})
            mos, mim, resistor = mos + inner[0], mim + inner[1], resistor + inner[2]
            continue
        if "w" not in given or "l" not in given:
            raise ValueError(f"{name}: no width and length in {line!r}")
        width, length = value(given["w"], scope), value(given["l"], scope)
        if "cap_mim" in model:
            mim += width * length
        elif "res_" in model:
            resistor += width * length
        elif "fet" in model:
            mos += width * (length + DIFFUSION_UM)
    return mos, mim, resistor


def main():
    print("| block | MOS | MIM | resistors | devices | estimate |")
    print("|---|---|---|---|---|---|")
    for cell in CELLS:
        library = subcircuits((ROOT / "ip" / f"{cell}.sp").read_text())
        if cell not in library:
            sys.exit(f"area_estimate: ip/{cell}.sp has no subcircuit {cell}")
        try:
            mos, mim, resistor = device_area(cell, library)
        except ValueError as error:
            sys.exit(f"area_estimate: ip/{cell}.sp: {error}")
        total = mos + mim + resistor
        print(f"| {cell} | {mos:.0f} | {mim:.0f} | {resistor:.0f} | {total:.0f} | {LAYOUT_FACTOR * total:.0f} |")


if __name__ == "__main__":
    main()
