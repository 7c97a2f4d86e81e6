"""Running ngspice on the kit and reading its binary raw files."""

import os
import pathlib
import re
import subprocess
import tempfile

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = pathlib.Path(PDK_ROOT) / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ROOT = pathlib.Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


class NumberError(ValueError):
    pass


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


def number(text):
    """A SPICE number with its scale suffix (1.5u, 30e-6, 5f, 2meg)."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise NumberError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def spiceinit():
    lines = ["set num_threads=1"]
    lines += [f"osdi '{KIT}/libs.tech/ngspice/osdi/{name}'" for name in OSDI]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    """Write the start-up file once, by rename, because runs in other threads may share the folder.

    A plain rewrite truncates the file, and an ngspice that starts at that moment loads no models.
    """
    target = pathlib.Path(folder) / ".spiceinit"
    text = spiceinit()
    if target.exists() and target.read_text() == text:
        return
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".spiceinit.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, target)


def header_for_hand_runs(corner="tt"):
    """Model lines for a deck run outside signoff, at the three corners of the project."""
    process, extreme, temp, vdd, vcc = {
        "tt": ("tt", "typ", 25, 1.2, 1.5),
        "ss_hot": ("ss", "wcs", 125, 1.14, 1.425),
        "ff_cold": ("ff", "bcs", -40, 1.26, 1.575),
    }[corner]
    models = KIT / "libs.tech/ngspice/models"
    hbt = "typ" if extreme == "typ" else extreme
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{extreme}",
        f".lib {models}/cornerCAP.lib cap_{extreme}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vcc={vcc}",
    ]) + "\n"


def run(deck, folder, name, timeout=None):
    """Write deck as NAME.sp in folder, run ngspice in batch and return the log text.

    The deck is expected to write its own raw file with 'write NAME.raw ...' in a
    control block. A non-zero exit, a time-out or an error line in the log raises.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log_path = folder / f"{name}.log"
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from error
    log_path.write_text(done.stdout)
    # A d_cosim library that does not load only warns, and the run goes on without the logic.
    bad = [line for line in done.stdout.splitlines()
           if line.lower().startswith(("error", "fatal"))
           or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()
           or "unable to open input file" in line.lower()
           or "mismatched xspice/co-simulator" in line.lower()]
    if done.returncode != 0 or bad:
        tail = "\n".join((bad or done.stdout.splitlines())[-8:])
        raise SimulationError(f"{path}: ngspice failed (exit {done.returncode})\n{tail}")
    return done.stdout


def read_raw(path):
    """Read an ngspice binary raw file into a dict of arrays, one per vector.

    Only the last plot of the file is returned. Complex plots give complex arrays.
    """
    data = pathlib.Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            break
        header = data[position:marker].decode("latin-1")
        fields = {}
        names = []
        lines = header.splitlines()
        for index, line in enumerate(lines):
            if ":" in line and not line.startswith("\t"):
                key, _, value = line.partition(":")
                fields[key.strip().lower()] = value.strip()
            if line.startswith("Variables:"):
                names = [entry.split()[1].lower() for entry in lines[index + 1:] if entry.strip()]
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        names = names[:count]
        if len(names) != count:
            raise ValueError(f"{path}: raw header lists {len(names)} of {count} vectors")
        complex_data = "complex" in fields.get("flags", "")
        width = 16 if complex_data else 8
        start = marker + len(b"Binary:\n")
        size = count * points * width
        if start + size > len(data):
            raise ValueError(f"{path}: raw file is cut short")
        values = np.frombuffer(data, dtype="<f8", count=count * points * (width // 8), offset=start)
        if complex_data:
            values = values.view("<c16")
        values = values.reshape(points, count)
        plots.append({name: values[:, column].copy() for column, name in enumerate(names)})
        position = start + size
    if not plots:
        raise ValueError(f"{path}: no binary plot found")
    vectors = plots[-1]
    for name in list(vectors):
        if name.startswith("v(") and name.endswith(")"):
            vectors.setdefault(name[2:-1], vectors[name])
        if name in ("time", "frequency") and np.iscomplexobj(vectors[name]):
            vectors[name] = vectors[name].real
    return vectors
