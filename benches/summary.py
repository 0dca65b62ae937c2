#!/usr/bin/python3
# ------------------------------------------------------------------------------
# summary.py   figures and row verdicts of one bench at one corner
# ------------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys
import tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# figure items of a run summary: a value, a spread over samples, or none
FIGURE = re.compile(rf"^\w+=(?:{NUMBER}|{NUMBER}\.\.{NUMBER}(?:\(sigma {NUMBER}\))?|none)$")
VERDICT = re.compile(
    rf"^row ([\w.+-]+), (met|missed|measured)(?: on the schematic)?: {NUMBER}(?: \S+)? "
    rf"\((?:no limit|at (?:least|most) {NUMBER}(?:, at most {NUMBER})?)\) "
    rf"at (\w+)(?: \w+=\S+| sample \d+)*"
    rf"(?:; \d+ values from {NUMBER} to {NUMBER}(?:, \d+ outside)?)?$")
UNMEASURED = re.compile(r"^row ([\w.+-]+), not measured: ")
CLOSING = re.compile(r"^Not a sign-off\. ")
TALLY = re.compile(r"^(\w+) met (\d+) missed (\d+) unjudged (\d+)$")


class SummaryError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

# Rows and corners of a configuration and of every file that it includes.
def load_config(path, seen=None):
    seen = seen if seen is not None else set()
    path = pathlib.Path(path)
    if path in seen:
        raise SummaryError(f"{path}: included twice")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SummaryError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SummaryError(f"{path}: {error}") from None
    rows = list(data.get("spec", []))
    corners = list(data.get("corner", []))
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = load_config(name, seen)
        rows += more_rows
        corners += more_corners
    return rows, corners


def as_list(value):
    return value if isinstance(value, list) else [value]


# Where a row is judged, or None when the configuration judges it at the plain
# corner itself.
def judged_elsewhere(row, corner):
    corners = row.get("corners", [])
    conditions = row.get("at", {})
    own = {"vdd": corner.get("vdd"), "temp": corner.get("temp")} | corner.get("params", {})
    moved = {name: values for name, values in conditions.items()
             if own.get(name) is None or as_list(values) != [own[name]]}
    if not moved and (not corners or corner["name"] in corners):
        return None
    place = ", ".join(corners) if corners else "every corner"
    place += "".join(f", {name}={'/'.join(map(str, as_list(values)))}" for name, values in moved.items())
    return f"judged at {place}"


# ------------------------------------------------------------------------------
# One bench log
# ------------------------------------------------------------------------------

def summarize(log, bench, corner_name, status, config):
    rows, corners = load_config(config)
    corner = next((one for one in corners if one.get("name") == corner_name), None)
    if corner is None:
        raise SummaryError(f"{config}: no corner {corner_name}")
    served = {row["name"]: row for row in rows if row.get("figure", "").rpartition(".")[0] == bench}
    try:
        lines = pathlib.Path(log).read_text().splitlines()
    except FileNotFoundError:
        raise SummaryError(f"{log}: missing") from None

    printed, seen, counts = [], [], {"met": 0, "missed": 0, "unjudged": 0}
    missed_anywhere = closed = False
    label = re.compile(rf"^({re.escape(bench)} {re.escape(corner_name)}(?: [^:]*)?): (.*)$")
    for number, line in enumerate(lines, 1):
        where = f"{log}:{number}"
        if match := UNMEASURED.match(line):
            raise SummaryError(f"{where}: row {match.group(1)} not measured: {line}")
        if match := VERDICT.match(line):
            name, verdict, place = match.groups()
            if name not in served:
                raise SummaryError(f"{where}: row {name} is not a row of bench {bench}")
            if name in seen:
                raise SummaryError(f"{where}: row {name} printed twice")
            if place != corner_name:
                raise SummaryError(f"{where}: row {name} run at {place}, not at {corner_name}")
            seen.append(name)
            missed_anywhere |= verdict == "missed" and not served[name].get("stretch", False)
            elsewhere = judged_elsewhere(served[name], corner)
            if elsewhere:
                printed.append(f"row {name}, not judged at {corner_name} ({elsewhere})")
                counts["unjudged"] += 1
            elif verdict == "measured":
                raise SummaryError(f"{where}: row {name} has no limit")
            else:
                printed.append(line)
                counts[verdict] += 1
        elif match := label.match(line):
            items = match.group(2).split(", ")
            if not all(FIGURE.match(item) for item in items):
                raise SummaryError(f"{where}: bench {bench} failed: {line}")
            if unmeasured := [item for item in items if item.endswith("=none")]:
                raise SummaryError(f"{where}: not measured: {', '.join(unmeasured)}")
            printed += [f"{match.group(1)}: {item}" for item in items]
        elif CLOSING.match(line) and number == len(lines):
            closed = True
        else:
            raise SummaryError(f"{where}: unparsed line: {line}")

    if not printed or not closed:
        raise SummaryError(f"{log}: no figures, or no closing line from signoff")
    if missing := [name for name in served if name not in seen]:
        raise SummaryError(f"{log}: no verdict for {', '.join(missing)}")
    if status not in (0, 1) or (status == 1) != missed_anywhere:
        raise SummaryError(f"{log}: signoff exited with {status}, which the printed rows don't explain")
    return printed, counts


# ------------------------------------------------------------------------------
# Tally
# ------------------------------------------------------------------------------

def tally(path, corner_name):
    totals = [0, 0, 0]
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SummaryError(f"{path}: missing") from None
    if not lines:
        raise SummaryError(f"{path}: empty")
    for number, line in enumerate(lines, 1):
        match = TALLY.match(line)
        if not match:
            raise SummaryError(f"{path}:{number}: unparsed line: {line}")
        totals = [total + int(count) for total, count in zip(totals, match.groups()[1:])]
    met, missed, unjudged = totals
    return f"rows: {met} met, {missed} missed, {unjudged} not judged at {corner_name}"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="figures and row verdicts of signoff sim logs")
    parser.add_argument("--corner", default="typical")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("bench", help="print one bench log and add its counts to a tally file")
    one.add_argument("--config", required=True)
    one.add_argument("--status", required=True, type=int, help="exit status of signoff sim")
    one.add_argument("--tally", required=True, help="file that gathers the counts of each bench")
    one.add_argument("bench")
    one.add_argument("log")
    total = commands.add_parser("tally", help="print the totals of a tally file")
    total.add_argument("tally")
    args = parser.parse_args()

    try:
        if args.command == "bench":
            printed, counts = summarize(args.log, args.bench, args.corner, args.status, args.config)
            print("\n".join(printed))
            with open(args.tally, "a") as stream:
                stream.write(f"{args.bench} met {counts['met']} missed {counts['missed']} "
                             f"unjudged {counts['unjudged']}\n")
        else:
            print(tally(args.tally, args.corner))
    except SummaryError as error:
        print(f"summary.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
