#!/usr/bin/python3
# ------------------------------------------------------------------------------
# cdm_levels.py   highest CDM level holding the gate limit
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "records" / "cdm_level.sp"
RESULTS = "cdm_levels.dat"

GATE_LIMIT_V = 7.0
BOTTOM_V     = 0
TOP_V        = 1000
STEP_V       = 10
TIMEOUT_S    = 600
END_TOL_NS   = 1e-3

# decoupling between vdd_die and vss_die, and cdm_split
CASES = {
    "alone":      (0.0,    1),
    "decap_100p": (100e-12, 1),
    "decap_1n":   (1e-9,   1),
    "split":      (0.0,    -1),
}
POLARITIES = {"pos": 1, "neg": -1}

FIGURES = ("gate_v", "rail_v", "current_a", "end_ns")
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TROUBLE = re.compile(r"\berror\b|timestep too small|singular|aborted|fatal|no such|"
                     r"not found|could not|can't|cannot|unable to",
                     re.IGNORECASE)
SUFFIX  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class LevelError(Exception):
    pass


# ------------------------------------------------------------------------------
# One event
# ------------------------------------------------------------------------------

def stop_time_ns(deck_text):
    match = re.search(rf"^tran\s+\S+\s+({NUMBER})([fpnum]?)s?\b", deck_text,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise LevelError("the deck holds no tran line with a stop time")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()] * 1e9


# Each figure must be printed exactly once, as a finite number.
def read_figures(log_text, where):
    for line in log_text.splitlines():
        if TROUBLE.search(line):
            raise LevelError(f"{where}: ngspice reported '{line.strip()}'")
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
        if len(values) != 1:
            raise LevelError(f"{where}: {name} printed {len(values)} times")
        if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise LevelError(f"{where}: {name} is not a number ({values[0]})")
        figures[name] = float(values[0])
    if figures["gate_v"] < 0:
        raise LevelError(f"{where}: negative gate figure {figures['gate_v']}")
    return figures


class Simulator:
    def __init__(self, ngspice, deck, folder, header, netlist):
        self.ngspice = ngspice
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.deck_lines = pathlib.Path(deck).read_text().splitlines(keepends=True)
        self.stop_ns = stop_time_ns("".join(self.deck_lines))

    def spiceinit(self):
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines += [f"osdi {osdi}/{model}.osdi" for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
        lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
        return "\n".join(lines) + "\n"

    def event(self, name, level, split, decap):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.spiceinit())
        (folder / "event.inc").write_text(f"alterparam vcdm = {level:g}\n"
                                          f"alterparam cdm_split = {split:d}\n"
                                          f"alterparam c_decap = {decap:g}\n")

        # corner header and cells after the title line
        (folder / "deck.sp").write_text(self.deck_lines[0]
                                        + f".include {self.header}\n.include {self.netlist}\n"
                                        + "".join(self.deck_lines[1:]))
        try:
            run = subprocess.run([self.ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True,
                                 text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise LevelError(f"{name}: ngspice timed out after {TIMEOUT_S} s")
        log = run.stdout + run.stderr
        (folder / "deck.log").write_text(log)
        if run.returncode != 0:
            raise LevelError(f"{name}: ngspice exited {run.returncode}, see {folder}/deck.log")

        figures = read_figures(log, name)
        if abs(figures["end_ns"] - self.stop_ns) > END_TOL_NS:
            raise LevelError(f"{name}: transient stopped at {figures['end_ns']} ns "
                             f"of {self.stop_ns} ns")
        return figures


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def check_rising(steps, what):
    ordered = sorted(steps)
    for (low, low_gate), (high, high_gate) in zip(ordered, ordered[1:]):
        if high_gate < low_gate:
            raise LevelError(f"{what}: gate figure falls from {low_gate:.4g} V at {low} V "
                             f"to {high_gate:.4g} V at {high} V, so the bisection does not hold")


# The bottom is taken as held and the top as failed, and neither is
# simulated. A search in which every step held is flagged open, since its
# level is only a lower bound.
def bisect(gate_at, bottom=BOTTOM_V, top=TOP_V, step=STEP_V, limit=GATE_LIMIT_V):
    held, failed = bottom, top
    steps = []
    while failed - held > step:
        level = held + (failed - held) // (2 * step) * step
        gate = gate_at(level)
        steps.append((level, gate))
        if gate <= limit:
            held = level
        else:
            failed = level
    return held, steps, failed == top


def search(simulator, case, polarity, report):
    decap, split = CASES[case]
    sign = POLARITIES[polarity]

    def gate_at(level):
        name = f"{case}_{polarity}_{level}"
        figures = simulator.event(name, sign * level, split, decap)
        verdict = "holds" if figures["gate_v"] <= GATE_LIMIT_V else "over"
        report(f"{case} {polarity} {level} V: gate {figures['gate_v']:.4f} V, "
               f"rail {figures['rail_v']:.4f} V, pin {figures['current_a']:.4f} A, {verdict}")
        return figures["gate_v"]

    level, steps, open_top = bisect(gate_at)
    check_rising(steps, f"{case} {polarity}")
    gates = dict(steps)
    above = min((tried for tried in gates if tried > level), default=None)
    return {"level": level, "gate": gates.get(level, 0.0), "above": above,
            "gate_above": gates.get(above), "open": open_top}


def run_search(args):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT"):
        if not os.environ.get(name):
            raise LevelError(f"{name} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    simulator = Simulator(args.ngspice, args.deck, folder, os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"])
    (folder / RESULTS).unlink(missing_ok=True)

    results = {}
    for case in args.cases:
        for polarity in POLARITIES:
            results[case, polarity] = search(simulator, case, polarity, print)

    # figures, each case's level the lower of its two polarities
    lines = ["# corner case polarity level_v gate_v above_v gate_above_v open"]
    for case in args.cases:
        for polarity in POLARITIES:
            result = results[case, polarity]
            print(f"{case}_{polarity}_v = {result['level']}")
            if result["open"]:
                print(f"{case} {polarity}: every step held, so the level is at least "
                      f"{result['level']} V")
            above = "-" if result["above"] is None else result["above"]
            gate_above = "-" if result["gate_above"] is None else f"{result['gate_above']:.4f}"
            lines.append(f"{corner} {case} {polarity} {result['level']} {result['gate']:.4f} "
                         f"{above} {gate_above} {int(result['open'])}")
        print(f"{case}_v = {min(results[case, polarity]['level'] for polarity in POLARITIES)}")
    (folder / RESULTS).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Grid, for the rise of the gate figure with level
# ------------------------------------------------------------------------------

def run_grid(args):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            raise LevelError(f"{name} is not set")
    simulator = Simulator(args.ngspice, args.deck, os.environ["SIGNOFF_DIR"],
                          os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    decap, split = CASES[args.case]
    for polarity, sign in POLARITIES.items():
        steps = []
        for level in args.levels:
            figures = simulator.event(f"grid_{args.case}_{polarity}_{level}", sign * level,
                                      split, decap)
            print(f"gate_{polarity}_at_{level}_v = {figures['gate_v']:.4f}")
            steps.append((level, figures["gate_v"]))
        check_rising(steps, f"{args.case} {polarity}")
    print(f"{args.case}: the gate figure rises with the level in both polarities")


# ------------------------------------------------------------------------------
# Table over corners
# ------------------------------------------------------------------------------

def read_results(path):
    rows = {}
    lines = pathlib.Path(path).read_text().splitlines()
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        where = f"{path}:{number}"
        if (len(words) != 8 or words[1] not in CASES or words[2] not in POLARITIES
                or not words[3].isdigit() or words[7] not in ("0", "1")):
            raise LevelError(f"{where}: unparsed line")
        key = (words[0], words[1], words[2])
        if key in rows:
            raise LevelError(f"{where}: {' '.join(key)} repeated")
        rows[key] = (int(words[3]), words[7] == "1")
    if not rows:
        raise LevelError(f"{path}: no results")
    return rows


def level_text(level, open_top):
    return f"{level} V{' or more' if open_top else ''}"


def run_table(args):
    rows = {}
    corners = []
    for path in args.results:
        found = read_results(path)
        for key in found:
            if key[0] not in corners:
                corners.append(key[0])
            if key in rows:
                raise LevelError(f"{path}: {' '.join(key)} given twice")
        rows.update(found)
    for corner in corners:
        for case in CASES:
            for polarity in POLARITIES:
                if (corner, case, polarity) not in rows:
                    raise LevelError(f"{corner}: no result for {case} {polarity}")

    print(f"{'corner':<12}{'case':<13}{'positive':>14}{'negative':>14}{'level':>14}")
    for corner in corners:
        for case in CASES:
            positive = rows[corner, case, "pos"]
            negative = rows[corner, case, "neg"]
            lower = min(positive, negative)
            print(f"{corner:<12}{case:<13}{level_text(*positive):>14}"
                  f"{level_text(*negative):>14}{level_text(*lower):>14}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    search_parser = commands.add_parser("search")
    search_parser.add_argument("--cases", nargs="+", choices=list(CASES), default=list(CASES))
    grid_parser = commands.add_parser("grid")
    grid_parser.add_argument("--case", choices=list(CASES), default="alone")
    grid_parser.add_argument("--levels", nargs="+", type=int, required=True)
    for command in (search_parser, grid_parser):
        command.add_argument("--ngspice", default="ngspice")
        command.add_argument("--deck", default=str(DECK))
    table_parser = commands.add_parser("table")
    table_parser.add_argument("results", nargs="+")
    args = parser.parse_args()

    try:
        {"search": run_search, "grid": run_grid, "table": run_table}[args.command](args)
    except (LevelError, OSError) as error:
        print(f"cdm_levels: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
