"""Each block's shortest bench at the crossing corners that the sign-off corners leave out."""

import argparse
import dataclasses
import datetime
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib

from bench import spice

ROOT = spice.ROOT
MODELS = spice.KIT / "libs.tech/ngspice/models"
LIMITS = ROOT / "signoff/sikor.limits.toml"
CONFIGURATION = ROOT / "signoff/sikor.toml"
RUNS = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.md"
SLOTS = 3                      # ngspice runs at once, over every bench
BENCH_RUNS = {"vco": 2, "divider": 2, "pump": 1, "outbuf": 1, "coil": 1}   # each bench's own workers
BENCHES = ("vco", "divider", "pump", "outbuf", "coil")                   # longest first
FOLLOWED = ("vco.amplitude_min_v", "vco.gain_mhz_per_v", "divider.worst_count_error", "divider.runts",
            "pump.icp_ua", "pump.op_point_ns", "outbuf.current_ma")


class CrossingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    mos: str
    res: str
    cap: str
    hbt: str
    supply: str                # low, typical or high
    temperature: str           # cold, typical or hot


CASES = (
    Case("slow_cold", "ss", "wcs", "wcs", "wcs", "low", "cold"),
    Case("fast_hot_low", "ff", "bcs", "bcs", "bcs", "low", "hot"),
    Case("fast_mos_slow_passives", "ff", "wcs", "wcs", "bcs", "high", "cold"),
    Case("slow_mos_fast_passives", "ss", "bcs", "bcs", "wcs", "low", "hot"),
)
TYPICAL = Case("tt", "tt", "typ", "typ", "typ", "typical", "typical")


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    source: str                # specification or project
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple
    samples: int
    at: bool
    stretch: bool


@dataclasses.dataclass
class Run:
    case: str
    bench: str
    exit_code: int | None = None
    wall_s: float = 0.0
    core_s: float = 0.0
    printed: dict = dataclasses.field(default_factory=dict)
    message: str = ""
    garbled: str = ""
    failures: list = dataclasses.field(default_factory=list)


# CORNERS AND HEADERS

def ends(corners):
    """vdd, vcc and temperature at the ends of the specification's ranges, from the sign-off corners."""
    typical = [corner for corner in corners if corner.get("name") == "tt"]
    if len(typical) != 1:
        raise CrossingError("the limits hold no single tt corner")
    try:
        vdd = [float(corner["vdd"]) for corner in corners]
        vcc = [float(corner["params"]["vcc"]) for corner in corners]
        temp = [float(corner["temp"]) for corner in corners]
        typical = typical[0]
        return {
            "vdd": {"low": min(vdd), "typical": float(typical["vdd"]), "high": max(vdd)},
            "vcc": {"low": min(vcc), "typical": float(typical["params"]["vcc"]), "high": max(vcc)},
            "temp": {"cold": min(temp), "typical": float(typical["temp"]), "hot": max(temp)},
        }
    except (KeyError, TypeError, ValueError) as error:
        raise CrossingError(f"a corner lacks vdd, temp or params.vcc ({error})") from error


def conditions(case, range_ends):
    return {"vdd": range_ends["vdd"][case.supply], "vcc": range_ends["vcc"][case.supply],
            "temp": range_ends["temp"][case.temperature]}


def library_sections(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CrossingError(f"no model library {path}")
    sections = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            sections.add(words[1].lower())
    return sections


def header(case, range_ends, models=MODELS):
    """Model lines of a case, written as the hand-run header does, each section checked in its library."""
    models = pathlib.Path(models)
    libraries = [("cornerMOSlv.lib", f"mos_{case.mos}"), ("cornerMOShv.lib", f"mos_{case.mos}"),
                 ("cornerRES.lib", f"res_{case.res}"), ("cornerCAP.lib", f"cap_{case.cap}"),
                 ("cornerHBT.lib", f"hbt_{case.hbt}"), ("cornerDIO.lib", f"dio_{case.mos}")]
    lines = [f"* {case.name}"]
    for library, section in libraries:
        if section not in library_sections(models / library):
            raise CrossingError(f"{models / library} has no section {section}")
        lines.append(f".lib {models / library} {section}")
    values = conditions(case, range_ends)
    lines += [f".temp {values['temp']:g}", f".param vdd={values['vdd']:g}", f".param vcc={values['vcc']:g}"]
    return "\n".join(lines) + "\n"


# ROWS AND FIGURES

def rows(limits, configuration):
    """Every [[spec]] row of the locked limits and of the project's configuration."""
    found = []
    for source, table in (("specification", limits), ("project", configuration)):
        for spec in table.get("spec", []):
            bench, _, figure = str(spec.get("figure", "")).partition(".")
            if not bench or not figure or ("min" not in spec and "max" not in spec):
                raise CrossingError(f"row {spec.get('name')!r} has no BENCH.FIGURE or no limit")
            found.append(Row(spec["name"], source, bench, figure, spec.get("min"), spec.get("max"),
                             spec.get("unit", ""), tuple(spec.get("corners", ())), int(spec.get("samples", 0)),
                             "at" in spec, bool(spec.get("stretch", False))))
    return found


def excluded(row, case_name):
    """Why a row does not judge a run at this case, or None."""
    if row.samples:
        return "mismatch row, run by sign-off at the typical corner"
    if row.at:
        return "the row sets its own temperature or supply"
    if row.corners and case_name not in row.corners:
        return f"the row holds at {', '.join(row.corners)} only"
    return None


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def printed_figures(text):
    """Figures printed as 'name = number', as text, in print order. A garbled value raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CrossingError(f"{name} is printed as {value!r}, not a number") from None
        if not math.isfinite(number):
            raise CrossingError(f"{name} is printed as {value}")
        if name in found and float(found[name]) != number:
            raise CrossingError(f"{name} is printed twice, as {found[name]} and {value}")
        found[name] = value
    return found


def within(row, value):
    if row.minimum is not None and value < row.minimum:
        return False
    if row.maximum is not None and value > row.maximum:
        return False
    return True


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    return f"at most {row.maximum:g}{unit}"


def verdict(run, judged):
    """Failures of one run: its exit, and each judging row's figure that is missing or outside."""
    failures = []
    if run.exit_code is None:
        failures.append(f"not started: {run.message}")
    elif run.exit_code != 0:
        failures.append(f"exit {run.exit_code}" + (f": {run.message}" if run.message else ""))
    if run.garbled:
        failures.append(run.garbled)
    for row in judged:
        if row.figure not in run.printed:
            failures.append(f"{row.name}: {row.bench}.{row.figure} not printed")
        elif not within(row, float(run.printed[row.figure])) and not row.stretch:
            failures.append(f"{row.name}: {run.printed[row.figure]} against {limit_text(row)}")
    return failures


# BENCHES

@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    command: str | None
    deck: str | None
    cells: tuple


def instantiated(deck_text, library):
    names = []
    for line in deck_text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][:1].lower() == "x" and words[-1].lower() in library:
            names.append(words[-1].lower())
    return tuple(dict.fromkeys(names))


def benches(configuration):
    library = configuration["library"]["cells"]
    found = {}
    for entry in configuration.get("bench", []):
        if entry["name"] not in BENCHES:
            continue
        cells = entry.get("cell")
        if isinstance(cells, str):
            cells = [cells]
        if cells is None and "deck" in entry:
            cells = instantiated((ROOT / entry["deck"]).read_text(), library)
        if not cells:
            raise CrossingError(f"bench {entry['name']} names no cell")
        found[entry["name"]] = Bench(entry["name"], entry.get("command"), entry.get("deck"), tuple(cells))
    missing = [name for name in BENCHES if name not in found]
    if missing:
        raise CrossingError(f"the configuration has no bench {', '.join(missing)}")
    return found


def deck_run(deck_text):
    """A deck bench with the case's header and cells included after its title line."""
    lines = deck_text.splitlines()
    body = lines[1:]
    if any(line.split()[:1] and line.split()[0].lower() in (".lib", ".include", ".inc") for line in body):
        raise CrossingError("the deck brings its own models or cells")
    return "\n".join([lines[0], ".include header.spice", ".include cells.spice", *body]) + "\n"


def execute(case, bench, range_ends, schematic, folder):
    """Run one bench at one case in its own folder, as sign-off would, and collect what it printed."""
    run = Run(case.name, bench.name)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    values = conditions(case, range_ends)
    try:
        (folder / "header.spice").write_text(header(case, range_ends))
        cells = [ROOT / schematic.format(cell=cell) for cell in bench.cells]
        (folder / "cells.spice").write_text(
            f"* cells of bench {bench.name}\n" + "".join(path.read_text() for path in cells))
        if bench.command:
            command = bench.command
        else:
            (folder / "run.sp").write_text(deck_run((ROOT / bench.deck).read_text()))
            spice.write_spiceinit(folder)
            command = f"cd {folder} && ngspice -b run.sp"
    except (OSError, CrossingError) as error:
        run.message = str(error)
        return run

    environment = dict(os.environ, PDK_ROOT=str(spice.PDK_ROOT), PDK="ihp-sg13g2",
                       OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    # The benches' commands call python3, which must be this interpreter with its packages.
    environment["PATH"] = f"{pathlib.Path(sys.executable).parent}{os.pathsep}{environment.get('PATH', '')}"
    environment.update({
        "SIGNOFF_CORNER": case.name, "SIGNOFF_PROCESS": case.mos, "SIGNOFF_RES": case.res,
        "SIGNOFF_CAP": case.cap, "SIGNOFF_HBT": case.hbt, "SIGNOFF_SEED": "",
        "SIGNOFF_VDD": f"{values['vdd']:g}", "SIGNOFF_VCC": f"{values['vcc']:g}",
        "SIGNOFF_TEMP": f"{values['temp']:g}", "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
    })

    start = time.monotonic()
    try:
        with open(folder / "stdout.log", "w") as out, open(folder / "stderr.log", "w") as err:
            process = subprocess.Popen(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT,
                                       env=environment, stdout=out, stderr=err)
            # wait4 gives the bench's own CPU time, its ngspice runs included
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        run.message = str(error)
        return run
    run.wall_s = time.monotonic() - start
    run.core_s = usage.ru_utime + usage.ru_stime
    run.exit_code = process.returncode

    if run.exit_code != 0:
        run.message = failure_message((folder / "stderr.log").read_text(errors="replace"))
    try:
        run.printed = printed_figures((folder / "stdout.log").read_text(errors="replace"))
    except CrossingError as error:
        run.garbled = str(error)
    return run


def failure_message(text):
    """The first two error lines of a bench's stderr, or its last line."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    # Indented lines are a traceback's source, which names errors without being one.
    errors = [line for line in lines if re.search(r"error|failed", line, re.I) and not line[:1].isspace()]
    lines = [line.strip() for line in lines]
    chosen = errors[:2] or lines[-1:]
    return "; ".join(line.replace(f"{ROOT}/", "") for line in chosen)[:300]


def schedule(jobs, work, slots=SLOTS):
    """Start each (job, weight) as soon as its weight of ngspice runs is free, in the order given."""
    results = {}
    free = slots
    condition = threading.Condition()
    pending = list(jobs)
    if any(weight > slots for _, weight in pending):
        raise CrossingError(f"a bench needs more than {slots} ngspice runs at once")

    def start(job, weight):
        nonlocal free
        try:
            results[job] = work(job)
        finally:
            with condition:
                free += weight
                condition.notify_all()

    threads = []
    with condition:
        while pending:
            ready = next((item for item in pending if item[1] <= free), None)
            if ready is None:
                condition.wait()
                continue
            pending.remove(ready)
            free -= ready[1]
            thread = threading.Thread(target=start, args=ready)
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()
    return results


# REPORT

def plan():
    pairs = [(case, bench) for bench in BENCHES if bench != "coil" for case in CASES]
    return pairs + [(TYPICAL, "coil")]


def duration(seconds):
    return f"{seconds:.0f} s" if seconds < 60 else f"{seconds / 60:.1f} min"


def cell_text(run, row):
    if run is None:
        return "not run"
    if row.figure not in run.printed:
        return "not printed"
    value = run.printed[row.figure]
    shown = f"{float(value):.6g}" if "e" in value.lower() else value
    return shown if within(row, float(value)) else f"{shown}, missed"


def report(made, every_row, planned, stamp):
    """Markdown of the runs made, with 'not run' for planned runs that were not made."""
    columns = list(dict.fromkeys(case.name for case, _ in planned))
    wanted = {(case.name, bench) for case, bench in planned}
    lines = [stamp, "", "| Bench | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for bench in BENCHES:
        cells = []
        for column in columns:
            run = made.get((column, bench))
            if (column, bench) not in wanted:
                cells.append("")
            elif run is None:
                cells.append("not run")
            else:
                state = "passed" if not run.failures else "failed"
                if run.exit_code is None:
                    cells.append(f"{state}, not started")
                else:
                    cells.append(f"{state}, exit {run.exit_code}, {duration(run.wall_s)}")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")

    lines += ["", "| Row | Limit | " + " | ".join(columns) + " |", "|---|---|" + "---|" * len(columns)]
    for row in every_row:
        if row.bench not in BENCHES:
            continue
        cells, judged = [], False
        for column in columns:
            if (column, row.bench) not in wanted or excluded(row, column):
                cells.append("")
                continue
            judged = True
            cells.append(cell_text(made.get((column, row.bench)), row))
        if judged:
            label = row.name if row.source == "specification" else f"{row.name} (project row)"
            lines.append(f"| {label}, {row.bench}.{row.figure} | {limit_text(row)} | " + " | ".join(cells) + " |")
    for figure in FOLLOWED:
        bench, _, name = figure.partition(".")
        cells = []
        for column in columns:
            run = made.get((column, bench))
            if (column, bench) not in wanted:
                cells.append("")
            else:
                cells.append("not run" if run is None else run.printed.get(name, "not printed"))
        lines.append(f"| {figure}, printed only | | " + " | ".join(cells) + " |")

    failed = [run for run in made.values() if run.failures]
    if failed:
        lines += ["", "Failures in these runs:", ""]
        for run in failed:
            lines.append(f"- {run.bench} at {run.case}: {'; '.join(run.failures)}")
    return "\n".join(lines) + "\n"


def replace_results(document, results):
    """The document with the body of its Results section replaced."""
    match = re.search(r"(?m)^## Results[ \t]*\n", document)
    if not match:
        raise CrossingError("the document has no '## Results' section")
    following = re.search(r"(?m)^## ", document[match.end():])
    end = match.end() + following.start() if following else len(document)
    return document[:match.end()] + "\n" + results + ("\n" if following else "") + document[end:]


def source_stamp():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    if commit.returncode != 0:
        return "a tree outside git"
    tree = f"commit {commit.stdout.strip()}"
    return f"the working tree of {tree}, with uncommitted changes" if changes.stdout.strip() else tree


def main():
    parser = argparse.ArgumentParser(description="Shortest block benches at the crossing corners")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--doc", default=str(DOC), help="document whose Results section is rewritten")
    args = parser.parse_args()

    limits = tomllib.loads(LIMITS.read_text())
    configuration = tomllib.loads(CONFIGURATION.read_text())
    range_ends = ends(limits.get("corner", []))
    every_row = rows(limits, configuration)
    bench_table = benches(configuration)
    schematic = configuration["library"]["schematic"]
    planned = plan()
    for case in {case for case, _ in planned}:
        header(case, range_ends)

    chosen = [(case, bench) for case, bench in planned
              if (not args.case or case.name in args.case) and (not args.bench or bench in args.bench)]
    if not chosen:
        raise CrossingError("no planned run matches --case and --bench")
    cases = {case.name: case for case, _ in planned}
    document = pathlib.Path(args.doc)
    replace_results(document.read_text(), "")

    jobs = [((case.name, bench), BENCH_RUNS[bench]) for case, bench in chosen]
    started = time.monotonic()
    made = schedule(jobs, lambda key: execute(cases[key[0]], bench_table[key[1]], range_ends, schematic,
                                              RUNS / key[0] / key[1]))
    wall = time.monotonic() - started

    for run in made.values():
        judged = [row for row in every_row if row.bench == run.bench and not excluded(row, run.case)]
        run.failures = verdict(run, judged)

    date = datetime.date.today().isoformat()
    core = sum(run.core_s for run in made.values())
    command = " ".join(["python3 -m bench.crossings", *sys.argv[1:]]) if sys.argv[1:] else "make crossings"
    stamp = (f"Figures from the schematic, {date}, {source_stamp()}, from `{command}` "
             f"({len(made)} of {len(planned)} planned runs, {wall / 60:.1f} min of wall time and "
             f"{core / 60:.1f} core-minutes, up to {SLOTS} ngspice runs at once).")
    text = report(made, every_row, planned, stamp)
    print(text)

    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "results.json").write_text(json.dumps(
        {"stamp": stamp, "runs": [dataclasses.asdict(run) for run in made.values()]},
        indent=1))
    document.write_text(replace_results(document.read_text(), text))
    return 1 if any(run.failures for run in made.values()) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
