#!/usr/bin/python3
# ------------------------------------------------------------------------------
# fit.py   esd_pad model parameters from the block curves
# ------------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# Fit windows. Below 20 mA the pad device current is still mostly charging the
# die, and below 0.1 A the clamp gates are still rising at the ramp's start.
DEVICE_MIN_A = 0.02
CLAMP_MIN_A  = 0.1
MIN_POINTS   = 10

# Largest residuals accepted. The leakage bound is a share of the largest
# leakage, with a floor at the noise of the DC sweep.
CAP_RMS_PCT     = 1.0
LEAK_RMS_SHARE  = 0.1
LEAK_RMS_FLOOR  = 1e-12
DEVICE_RMS_V  = 0.1
RAIL_RMS_V    = 0.01
CLAMP_RMS_V   = 0.05

# Saturation current grid of the junction law, decades
IS_DECADES = (-24.0, 1.0)
IS_STEP    = 0.01

# Slope grid of the off-state law, 1/V, coarse and then fine about the best
LEAK_SLOPE_MAX    = 10.0
LEAK_SLOPE_COARSE = 0.1
LEAK_SLOPE_FINE   = 0.005


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input tables
# ------------------------------------------------------------------------------

# A table is a header of column names and rows of numbers, as ngspice's wrdata
# writes them with wr_vecnames and wr_singlescale.
def read_table(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path}: empty")
    header = lines[0]
    for name in columns:
        if name not in header:
            raise FitError(f"{path}: no column {name} in header {' '.join(header)}")
    table = {name: [] for name in columns}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise FitError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        for name in columns:
            word = words[header.index(name)]
            try:
                value = float(word)
            except ValueError:
                raise FitError(f"{path}:{number}: {name} is not a number: {word}") from None
            if not math.isfinite(value):
                raise FitError(f"{path}:{number}: {name} is not finite: {word}")
            table[name].append(value)
    if len(lines) - 1 < MIN_POINTS:
        raise FitError(f"{path}: {len(lines) - 1} rows, at least {MIN_POINTS} needed")
    return table


# ------------------------------------------------------------------------------
# Linear least squares
# ------------------------------------------------------------------------------

# Normal equations, solved by Gaussian elimination with partial pivoting. The
# fits here have two to four unknowns.
def least_squares(basis_rows, targets):
    size = len(basis_rows[0])
    matrix = [[sum(row[i] * row[j] for row in basis_rows) for j in range(size)]
              for i in range(size)]
    vector = [sum(row[i] * target for row, target in zip(basis_rows, targets))
              for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if matrix[pivot][column] == 0:
            raise FitError("singular least-squares system")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
            vector[row] -= factor * vector[column]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][j] * solution[j] for j in range(row + 1, size))
        solution[row] = (vector[row] - known) / matrix[row][row]
    return solution


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


# ------------------------------------------------------------------------------
# Curve laws
# ------------------------------------------------------------------------------

def cap_law(coefficients, volts):
    return sum(c * volts ** power for power, c in enumerate(coefficients))


# off-state current of a pad device, rising with its drain voltage and gone
# at none
def off_law(drain, current, slope, thermal):
    return current * math.exp(slope * drain) * -math.expm1(-drain / thermal)


# forward junction with its spreading and strap resistance
def junction_law(amps, saturation, ideality, resistance, thermal):
    return ideality * thermal * math.log1p(amps / saturation) + resistance * amps


# MOSFET with its gate at its drain, in saturation
def clamp_law(amps, threshold, beta, resistance):
    return threshold + math.sqrt(amps / beta) + resistance * amps


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def fit_cap(bias_v, cap_ff):
    cap_f = [value * 1e-15 for value in cap_ff]
    if min(cap_f) <= 0:
        raise FitError("pad capacitance not positive")
    coefficients = least_squares([[v ** p for p in range(4)] for v in bias_v], cap_f)
    error = rms([cap_law(coefficients, v) - c for v, c in zip(bias_v, cap_f)])
    mean = sum(cap_f) / len(cap_f)
    error_pct = 100 * error / mean
    if error_pct > CAP_RMS_PCT:
        raise FitError(f"C(V) cubic misses by {error_pct:.2f}% rms, over {CAP_RMS_PCT}%")
    return coefficients, error_pct


# The off-state law is linear in both currents for given slopes, so the
# slopes are searched on a grid, coarse and then fine.
def fit_leak(pad_v, pad_a, vdd, thermal):
    def trial(slope_n, slope_p):
        basis = [[off_law(v, 1.0, slope_n, thermal), -off_law(vdd - v, 1.0, slope_p, thermal)]
                 for v in pad_v]
        try:
            current_n, current_p = least_squares(basis, pad_a)
        except FitError:
            return None
        if current_n < 0 or current_p < 0:
            return None
        error = rms([current_n * b[0] + current_p * b[1] - a for b, a in zip(basis, pad_a)])
        return error, current_n, slope_n, current_p, slope_p

    def search(slopes_n, slopes_p, best):
        for slope_n in slopes_n:
            for slope_p in slopes_p:
                result = trial(slope_n, slope_p)
                if result and (best is None or result[0] < best[0]):
                    best = result
        return best

    def grid(low, high, step):
        count = round((high - low) / step)
        return [low + index * step for index in range(count + 1)]

    # Cold slow devices leak less than the floor, where the DC sweep reads
    # ngspice's own conductances and need not cross zero, so no off-state
    # law fits. The model then takes no leakage.
    if max(abs(a) for a in pad_a) <= LEAK_RMS_FLOOR:
        return rms(pad_a), 0.0, 0.0, 0.0, 0.0

    best = search(grid(0.0, LEAK_SLOPE_MAX, LEAK_SLOPE_COARSE),
                  grid(0.0, LEAK_SLOPE_MAX, LEAK_SLOPE_COARSE), None)
    if best is None:
        raise FitError("no off-state law with positive currents")
    fine = lambda centre: grid(max(0.0, centre - LEAK_SLOPE_COARSE),
                               centre + LEAK_SLOPE_COARSE, LEAK_SLOPE_FINE)
    best = search(fine(best[2]), fine(best[4]), best)
    error = best[0]
    bound = max(LEAK_RMS_SHARE * max(abs(a) for a in pad_a), LEAK_RMS_FLOOR)
    if error > bound:
        raise FitError(f"off-state law misses the leakage by {error:.3g} A rms, over {bound:.3g} A")
    return best


# The junction law is linear in n vt and R for a given saturation current, so
# the saturation current is searched on a grid of decades.
def fit_junction(amps, volts, thermal):
    best = None
    steps = round((IS_DECADES[1] - IS_DECADES[0]) / IS_STEP)
    for step in range(steps + 1):
        saturation = 10 ** (IS_DECADES[0] + step * IS_STEP)
        basis = [[math.log1p(a / saturation), a] for a in amps]
        try:
            slope, resistance = least_squares(basis, volts)
        except FitError:
            continue
        if slope <= 0 or resistance < 0:
            continue
        error = rms([slope * b[0] + resistance * b[1] - v for b, v in zip(basis, volts)])
        if best is None or error < best[0]:
            best = (error, saturation, slope / thermal, resistance)
    if best is None:
        raise FitError("no junction law with positive ideality and resistance")
    error, saturation, ideality, resistance = best
    if error > DEVICE_RMS_V:
        raise FitError(f"junction law misses by {error * 1e3:.0f} mV rms, over {DEVICE_RMS_V * 1e3:.0f} mV")
    return saturation, ideality, resistance, error


def fit_rail(amps, volts):
    resistance = sum(a * v for a, v in zip(amps, volts)) / sum(a * a for a in amps)
    error = rms([resistance * a - v for a, v in zip(amps, volts)])
    if resistance < 0 or error > RAIL_RMS_V:
        raise FitError(f"rail is not a resistor: {resistance:.3g} Ohm, {error * 1e3:.1f} mV rms")
    return resistance, error


# v = vt + sqrt(i / beta) + R i is linear in vt, 1/sqrt(beta) and R.
def fit_clamp(amps, volts):
    threshold, root, resistance = least_squares([[1.0, math.sqrt(a), a] for a in amps], volts)
    if root <= 0 or resistance < 0:
        raise FitError(f"clamp law out of range: 1/sqrt(beta) {root:.3g}, R {resistance:.3g}")
    beta = 1 / root ** 2
    error = rms([clamp_law(a, threshold, beta, resistance) - v for a, v in zip(amps, volts)])
    if error > CLAMP_RMS_V:
        raise FitError(f"clamp law misses by {error * 1e3:.0f} mV rms, over {CLAMP_RMS_V * 1e3:.0f} mV")
    return threshold, beta, resistance, error


def window(amps, volts, least):
    points = [(a, v) for a, v in zip(amps, volts) if a >= least]
    if len(points) < MIN_POINTS:
        raise FitError(f"{len(points)} points above {least} A, at least {MIN_POINTS} needed")
    return [a for a, _ in points], [v for _, v in points]


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_parameters(path, corner, values):
    rows = [
        ("vdd",        "V",     "supply of the corner"),
        ("temp",       "C",     "junction temperature"),
        ("cap_c0",     "F",     "pad capacitance, C(v) = c0 + c1 v + c2 v^2 + c3 v^3"),
        ("cap_c1",     "F/V",   ""),
        ("cap_c2",     "F/V^2", ""),
        ("cap_c3",     "F/V^3", ""),
        ("leak_n_i",   "A",     "MN_PAD off, i = i0 exp(k v) (1 - exp(-v/vt)), pad to VSS"),
        ("leak_n_k",   "1/V",   ""),
        ("leak_p_i",   "A",     "MP_PAD off, same law in VDD - v, VDD to pad"),
        ("leak_p_k",   "1/V",   ""),
        ("ps_is",      "A",     "MP_PAD, v = n vt ln(1 + i/is) + rs i"),
        ("ps_n",       "1",     ""),
        ("ps_rs",      "Ohm",   ""),
        ("nd_is",      "A",     "MN_PAD, same law"),
        ("nd_n",       "1",     ""),
        ("nd_rs",      "Ohm",   ""),
        ("ps_rail_r",  "Ohm",   "rail in the PS path"),
        ("nd_rail_r",  "Ohm",   "rail in the ND path"),
        ("clamp_vt",   "V",     "rail clamp, v = vt + sqrt(i/beta) + ron i"),
        ("clamp_beta", "A/V^2", ""),
        ("clamp_ron",  "Ohm",   ""),
    ]
    lines = [
        "# esd_pad_model parameters, generated by benches/model/fit.py",
        f"# corner {corner}, from the block curves of the model bench",
        "",
    ]
    for name, unit, note in rows:
        comment = "  ".join(part for part in (unit, note) if part)
        lines.append(f"{name:<11} {values[name]:<14.7g} # {comment}".rstrip())
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def fit_all(args):
    thermal = BOLTZMANN * (args.temp + 273.15) / CHARGE
    values = {"vdd": args.vdd, "temp": args.temp}

    cap = read_table(args.cap, ["bias_v", "cap_ff"])
    if max(cap["bias_v"]) < args.vdd - 0.05:
        raise FitError(f"{args.cap}: bias stops at {max(cap['bias_v'])} V, short of VDD")
    coefficients, cap_error = fit_cap(cap["bias_v"], cap["cap_ff"])
    for power, c in enumerate(coefficients):
        values[f"cap_c{power}"] = c

    leak = read_table(args.leak, ["v-sweep", "pad_a"])
    leak_error, values["leak_n_i"], values["leak_n_k"], values["leak_p_i"], values["leak_p_k"] = \
        fit_leak(leak["v-sweep"], leak["pad_a"], args.vdd, thermal)

    curves = read_table(args.curves, ["ps_i", "ps_device_v", "ps_rail_v", "ps_clamp_v",
                                      "nd_i", "nd_device_v", "nd_rail_v", "nd_clamp_v"])
    figures = {"fit_cap_rms_pct": cap_error, "fit_leak_rms_pa": leak_error * 1e12}
    clamp_amps, clamp_volts = [], []
    for mode in ("ps", "nd"):
        amps, volts = window(curves[f"{mode}_i"], curves[f"{mode}_device_v"], DEVICE_MIN_A)
        saturation, ideality, resistance, error = fit_junction(amps, volts, thermal)
        values[f"{mode}_is"], values[f"{mode}_n"], values[f"{mode}_rs"] = saturation, ideality, resistance
        figures[f"fit_{mode}_device_rms_mv"] = error * 1e3

        amps, volts = window(curves[f"{mode}_i"], curves[f"{mode}_rail_v"], DEVICE_MIN_A)
        values[f"{mode}_rail_r"], error = fit_rail(amps, volts)
        figures[f"fit_{mode}_rail_rms_mv"] = error * 1e3

        amps, volts = window(curves[f"{mode}_i"], curves[f"{mode}_clamp_v"], CLAMP_MIN_A)
        clamp_amps += amps
        clamp_volts += volts

    values["clamp_vt"], values["clamp_beta"], values["clamp_ron"], error = fit_clamp(clamp_amps, clamp_volts)
    figures["fit_clamp_rms_mv"] = error * 1e3
    return values, figures


def main():
    parser = argparse.ArgumentParser(description="fit the esd_pad model parameters")
    parser.add_argument("--cap", required=True, help="bias_v cap_ff table")
    parser.add_argument("--leak", required=True, help="v-sweep pad_a table")
    parser.add_argument("--curves", required=True, help="PS and ND ramp table")
    parser.add_argument("--vdd", required=True, type=float)
    parser.add_argument("--temp", required=True, type=float)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args()
    try:
        values, figures = fit_all(args)
    except FitError as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1
    write_parameters(args.out, args.corner, values)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
