import argparse
import math
import pathlib
import sys

from bench import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"

# FOOTPRINTS
# Lengths in um, areas in um2.
SOURCE_DRAIN = 0.5                # contacted diffusion strip beside each gate finger
RESISTOR_HEAD = 1.0               # contact head at each end of an rppd
HBT_AREA = 40.0                   # npn13G2 with its collector and base contacts
HBT_EMITTER_AREA = 10.0           # added for each emitter (Nx)
COIL_TURNS = 2
COIL_WIDTH = 10.0
COIL_SPACE = 2.1
COIL_KEEPOUT = 50.0               # free ring around the coil, each side

# ALLOWANCES
# The drawn pump covers 8425 um2 against 2606 um2 of MOS by these rules, because every device
# group sits in its own guard ring and every net has its own Metal2 track. Blocks drawn the same
# way are taken at that ratio. MIM arrays pack closely and only get room for their plates'
# spacing and feeds.
DEVICE_ALLOWANCE = 3.2
CAPACITOR_ALLOWANCE = 1.2

# COPIES IN THE TOP LEVEL
COPIES = {"div23_tspc": 3, "cml2cmos": 2}

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SKIPPED = {"cparasitic"}          # estimated wire loads, no device

class AreaError(ValueError):
    pass


# PARSING

def value(text):
    try:
        return spice.number(text)
    except spice.NumberError as error:
        raise AreaError(str(error)) from None


def elements(path):
    """Each element line of a netlist as (name, model, parameters)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise AreaError(f"no netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    found = []
    subcircuit = False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            subcircuit = True
            continue
        if words[0].startswith((".", "+")):
            continue
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise AreaError(f"{path.name}: element {words[0]} has no nodes")
        found.append((words[0], plain[-1].lower(), {key.lower(): text for key, text in parameters.items()}))
    if not subcircuit:
        raise AreaError(f"{path.name}: no .subckt")
    if not found:
        raise AreaError(f"{path.name}: no element")
    return found


def _size(name, parameters, key, default=None):
    if key not in parameters:
        if default is None:
            raise AreaError(f"{name} has no {key}")
        return default
    size = value(parameters[key])
    if not (math.isfinite(size) and size > 0):
        raise AreaError(f"{name}: {key} = {parameters[key]} is not positive")
    return size


# DEVICE AREAS

def mos_area(w, l, fingers=1, copies=1):
    finger_width = w / fingers
    return finger_width * (fingers * (l + SOURCE_DRAIN) + SOURCE_DRAIN) * copies


def resistor_area(w, l, copies=1):
    return w * (l + 2 * RESISTOR_HEAD) * copies


def hbt_area(emitters=1, copies=1):
    return (HBT_AREA + HBT_EMITTER_AREA * emitters) * copies


def coil_inductance(outer, turns=COIL_TURNS, width=COIL_WIDTH, space=COIL_SPACE):
    """Octagonal spiral by the current-sheet expression of Mohan et al. (1999), in H, sizes in um."""
    inner = outer - 2 * (turns * width + (turns - 1) * space)
    if inner <= 0:
        raise AreaError(f"outer diameter {outer} um leaves no inner opening")
    mean = (outer + inner) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return 4e-7 * math.pi * turns ** 2 * mean * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)


def coil_diameter(inductance, turns=COIL_TURNS, width=COIL_WIDTH, space=COIL_SPACE):
    """Outer diameter in um of the octagonal spiral with this inductance."""
    if not (math.isfinite(inductance) and inductance > 0):
        raise AreaError(f"coil inductance {inductance!r} is not positive")
    low = 2 * (turns * width + (turns - 1) * space) + 1.0
    high = 5000.0
    if coil_inductance(low, turns, width, space) > inductance:
        raise AreaError(f"{inductance:.3g} H is below the smallest spiral of {turns} turns")
    while high - low > 0.01:
        middle = (low + high) / 2
        if coil_inductance(middle, turns, width, space) < inductance:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def block_area(path):
    """Area of one netlist's devices by kind, in um2, with the allowances applied in 'total'."""
    areas = {"mos": 0.0, "rppd": 0.0, "mim": 0.0, "hbt": 0.0, "coil": 0.0}
    inductance = 0.0
    for name, model, parameters in elements(path):
        copies = _size(name, parameters, "m", 1.0)
        if model in SKIPPED:
            continue
        if name[0].lower() == "l":
            inductance += value(model) * copies
        elif name[0].lower() in "rc":
            continue
        elif model in MOS:
            w, l = (_size(name, parameters, key) * 1e6 for key in ("w", "l"))
            areas["mos"] += mos_area(w, l, _size(name, parameters, "ng", 1.0), copies)
        elif model == "rppd":
            w, l = (_size(name, parameters, key) * 1e6 for key in ("w", "l"))
            areas["rppd"] += resistor_area(w, l, copies)
        elif model == "cap_cmim":
            w, l = (_size(name, parameters, key) * 1e6 for key in ("w", "l"))
            areas["mim"] += w * l * copies
        elif model.startswith("npn13g2"):
            areas["hbt"] += hbt_area(_size(name, parameters, "nx", 1.0), copies)
        else:
            raise AreaError(f"{pathlib.Path(path).name}: {name} is a {model}, which has no footprint rule")
    if inductance:
        areas["inductance"] = inductance
        areas["diameter"] = coil_diameter(inductance)
        areas["coil"] = (areas["diameter"] + 2 * COIL_KEEPOUT) ** 2
    areas["total"] = ((areas["mos"] + areas["rppd"] + areas["hbt"]) * DEVICE_ALLOWANCE
                      + areas["mim"] * CAPACITOR_ALLOWANCE + areas["coil"])
    return areas


# TABLE

def estimate(folder=NETLISTS, drawn=None):
    """One row a netlist in folder: cell, copies, areas by kind and the block's total in um2."""
    folder = pathlib.Path(folder)
    drawn = dict(drawn or {})
    paths = sorted(folder.glob("*.spice"))
    if not paths:
        raise AreaError(f"no netlist in {folder}")
    unknown = set(drawn) - {path.stem for path in paths}
    if unknown:
        raise AreaError(f"drawn cell without a netlist: {', '.join(sorted(unknown))}")
    rows = []
    for path in paths:
        areas = block_area(path)
        areas["cell"] = path.stem
        areas["copies"] = COPIES.get(path.stem, 1)
        areas["source"] = "estimate"
        if path.stem in drawn:
            areas["estimate"] = areas["total"]
            areas["total"] = drawn[path.stem]
            areas["source"] = "drawn"
        areas["block"] = areas["total"] * areas["copies"]
        rows.append(areas)
    return rows


def table(rows):
    header = f"{'block':<12}{'copies':>7}{'MOS':>9}{'rppd':>9}{'MIM':>10}{'HBT':>8}{'coil':>10}{'area':>11}  source"
    lines = [header, "-" * len(header)]
    for row in rows:
        lines.append(f"{row['cell']:<12}{row['copies']:>7}{row['mos']:>9.0f}{row['rppd']:>9.0f}{row['mim']:>10.0f}"
                     f"{row['hbt']:>8.0f}{row['coil']:>10.0f}{row['block']:>11.0f}  {row['source']}")
    lines.append("-" * len(header))
    lines.append(f"{'total':<12}{'':>63}{sum(row['block'] for row in rows):>11.0f}")
    for row in rows:
        if row["coil"]:
            lines.append(f"{row['cell']}: {row['inductance'] * 1e9:.2f} nH, octagon of {COIL_TURNS} turns "
                         f"{COIL_WIDTH:g} um wide, {row['diameter']:.0f} um across, {COIL_KEEPOUT:g} um keep-out")
        if row["source"] == "drawn":
            lines.append(f"{row['cell']} by these rules: {row['estimate']:.0f} um2, drawn {row['total']:.0f} um2")
    return "\n".join(lines)


def _drawn(text):
    cell, separator, area = text.partition("=")
    if not separator:
        raise argparse.ArgumentTypeError(f"expected CELL=UM2, got {text!r}")
    try:
        number = float(area)
    except ValueError:
        raise argparse.ArgumentTypeError(f"area {area!r} is not a number")
    if not (math.isfinite(number) and number > 0):
        raise argparse.ArgumentTypeError(f"area {area!r} is not positive")
    return cell, number


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Block areas estimated from the schematic netlists (um2)")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of CELL.spice netlists")
    parser.add_argument("--drawn", type=_drawn, action="append", default=[], metavar="CELL=UM2",
                        help="area of a drawn block, used in place of its estimate")
    options = parser.parse_args(arguments)
    try:
        rows = estimate(options.netlists, dict(options.drawn))
    except AreaError as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
