#!/usr/bin/python3
# ------------------------------------------------------------------------------
# agreement.py   model against transistors on the PS and ND zaps
# ------------------------------------------------------------------------------

import argparse
import bisect
import math
import pathlib
import sys

MIN_ROWS = 10

# PS waveform window and common grid, s. The first 2 ns hold the ringing of
# the pins at the edge, which the model's fixed step does not follow.
WAVE_START = 2e-9
WAVE_STOP  = 100e-9
WAVE_STEP  = 0.1e-9

# A table may stop this far short of the window's end, for the rounding of
# its last time.
TIME_SLACK = 1e-15


class AgreementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Zap tables
# ------------------------------------------------------------------------------

# A table is a header of column names and rows of numbers, in rising time.
def read_zap(path, time_column, value_column):
    path = pathlib.Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or time_column not in lines[0] or value_column not in lines[0]:
        raise AgreementError(f"{path}: no {time_column} and {value_column} header")
    time_index = lines[0].index(time_column)
    value_index = lines[0].index(value_column)
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(lines[0]):
            raise AgreementError(f"{path}:{number}: unreadable row, {len(words)} fields")
        try:
            row = (float(words[time_index]), float(words[value_index]))
        except ValueError:
            raise AgreementError(f"{path}:{number}: unreadable row") from None
        if not all(math.isfinite(value) for value in row):
            raise AgreementError(f"{path}:{number}: value not finite")
        if rows and not row[0] > rows[-1][0]:
            raise AgreementError(f"{path}:{number}: time does not rise")
        rows.append(row)
    if len(rows) < MIN_ROWS:
        raise AgreementError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")
    return rows


# Peak of a table and its time. A peak on the last row means the run stopped
# while the pad was still rising, so it is no peak.
def zap_peak(rows, name):
    peak_index = max(range(len(rows)), key=lambda index: rows[index][1])
    time, peak = rows[peak_index]
    if peak <= 0:
        raise AgreementError(f"{name}: the pad never rose")
    if peak_index == len(rows) - 1:
        raise AgreementError(f"{name}: still rising at the end of the run")
    return peak, time


# ------------------------------------------------------------------------------
# Waveform error
# ------------------------------------------------------------------------------

def resample(rows, times, name):
    row_times = [time for time, _ in rows]
    if times[0] < row_times[0] or times[-1] > row_times[-1] + TIME_SLACK:
        raise AgreementError(f"{name}: covers {row_times[0] * 1e9:g} ns to {row_times[-1] * 1e9:g} ns, "
                             f"short of {times[0] * 1e9:g} ns to {times[-1] * 1e9:g} ns")
    values = []
    for time in times:
        index = min(bisect.bisect_right(row_times, time), len(rows) - 1)
        (time_0, value_0), (time_1, value_1) = rows[index - 1], rows[index]
        share = min((time - time_0) / (time_1 - time_0), 1.0)
        values.append(value_0 + share * (value_1 - value_0))
    return values


def wave_rms(transistor, model, names=("transistor", "model")):
    count = round((WAVE_STOP - WAVE_START) / WAVE_STEP)
    times = [WAVE_START + index * WAVE_STEP for index in range(count + 1)]
    differences = [m - t for t, m in zip(resample(transistor, times, names[0]),
                                         resample(model, times, names[1]))]
    return math.sqrt(sum(value * value for value in differences) / len(differences))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="model against transistors on the PS and ND zaps")
    parser.add_argument("--ps-transistor", required=True, help="ngspice PS zap table (time, pad_v)")
    parser.add_argument("--ps-model", required=True, help="model PS zap table (time_s, pad_v)")
    parser.add_argument("--nd-transistor", required=True, help="ngspice ND zap table (time, nd_v)")
    parser.add_argument("--nd-model", required=True, help="model ND zap table (time_s, nd_v)")
    args = parser.parse_args()

    figures = []
    try:
        tables = {
            "ps": (read_zap(args.ps_transistor, "time", "pad_v"),
                   read_zap(args.ps_model, "time_s", "pad_v")),
            "nd": (read_zap(args.nd_transistor, "time", "nd_v"),
                   read_zap(args.nd_model, "time_s", "nd_v")),
        }
        paths = {"ps": (args.ps_transistor, args.ps_model), "nd": (args.nd_transistor, args.nd_model)}
        for mode, (transistor_rows, model_rows) in tables.items():
            transistor, transistor_time = zap_peak(transistor_rows, paths[mode][0])
            model, model_time = zap_peak(model_rows, paths[mode][1])
            figures += [
                (f"transistor_{mode}_peak_v",  f"{transistor:.4f}"),
                (f"transistor_{mode}_peak_ns", f"{transistor_time * 1e9:.2f}"),
                (f"model_{mode}_peak_v",       f"{model:.4f}"),
                (f"model_{mode}_peak_ns",      f"{model_time * 1e9:.2f}"),
                (f"{mode}_error_pct",          f"{100 * abs(model - transistor) / transistor:.3f}"),
            ]
        for mode, (transistor_rows, model_rows) in tables.items():
            rms = wave_rms(transistor_rows, model_rows, paths[mode])
            figures.append((f"{mode}_rms_mv", f"{rms * 1e3:.2f}"))
    except AgreementError as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
