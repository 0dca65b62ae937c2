#!/usr/bin/python3
# ------------------------------------------------------------------------------
# agreement.py   model against transistors on the PS peak
# ------------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

MIN_ROWS = 10


class AgreementError(Exception):
    pass


# Peak pad voltage of a zap table and its time. A peak on the last row means
# the run stopped while the pad was still rising, so it is no peak.
def zap_peak(path, time_column):
    path = pathlib.Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or time_column not in lines[0] or "pad_v" not in lines[0]:
        raise AgreementError(f"{path}: no {time_column} and pad_v header")
    time_index = lines[0].index(time_column)
    pad_index = lines[0].index("pad_v")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(lines[0]):
            raise AgreementError(f"{path}:{number}: unreadable row, {len(words)} fields")
        try:
            row = (float(words[time_index]), float(words[pad_index]))
        except (ValueError, IndexError):
            raise AgreementError(f"{path}:{number}: unreadable row") from None
        if not all(math.isfinite(value) for value in row):
            raise AgreementError(f"{path}:{number}: value not finite")
        rows.append(row)
    if len(rows) < MIN_ROWS:
        raise AgreementError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")
    peak_index = max(range(len(rows)), key=lambda index: rows[index][1])
    time, peak = rows[peak_index]
    if peak <= 0:
        raise AgreementError(f"{path}: the pad never rose")
    if peak_index == len(rows) - 1:
        raise AgreementError(f"{path}: still rising at the end of the run")
    return peak, time


def main():
    parser = argparse.ArgumentParser(description="model against transistors on the PS peak")
    parser.add_argument("--transistor", required=True, help="ngspice zap table (time, pad_v)")
    parser.add_argument("--model", required=True, help="model zap table (time_s, pad_v)")
    args = parser.parse_args()
    try:
        transistor, transistor_time = zap_peak(args.transistor, "time")
        model, model_time = zap_peak(args.model, "time_s")
    except AgreementError as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1
    print(f"transistor_ps_peak_v = {transistor:.4f}")
    print(f"transistor_ps_peak_ns = {transistor_time * 1e9:.2f}")
    print(f"model_ps_peak_v = {model:.4f}")
    print(f"model_ps_peak_ns = {model_time * 1e9:.2f}")
    print(f"ps_error_pct = {100 * abs(model - transistor) / transistor:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
