#!/usr/bin/python3
# ------------------------------------------------------------------------------
# cdm_levels_fake_ngspice.py   stand-in ngspice with known CDM thresholds
# ------------------------------------------------------------------------------

# Called as ngspice -b deck.sp in an event folder. The gate figure rises
# linearly through 7 V at a threshold that differs with polarity, split and
# decoupling, so a swapped sign, split or a decoupling off by a factor of 2
# moves the level found. CDM_FAKE picks a failure to act out.

import math
import os
import re
import sys

# threshold in V by sign of vcdm and cdm_split
THRESHOLD = {(1, 1): 123.4, (-1, 1): 87.0, (1, -1): 104.0, (-1, -1): 141.0}
DECAP_REFERENCE_F = 10e-12
DECAP_SHIFT_V     = 100.0

mode = os.environ.get("CDM_FAKE", "good")
scale = float(os.environ.get("CDM_FAKE_SCALE", "1"))

# deck assembly
deck = open(sys.argv[-1]).read().splitlines()
header, netlist = os.environ["FAKE_HEADER"], os.environ["FAKE_NETLIST"]
if sys.argv[1] != "-b" or deck[1] != f".include {header}" or deck[2] != f".include {netlist}":
    print("error: deck not assembled as expected")
    sys.exit(1)

event = dict(re.findall(r"^alterparam (\w+) = (\S+)$", open("event.inc").read(), re.MULTILINE))
vcdm, split, decap = float(event["vcdm"]), int(event["cdm_split"]), float(event["c_decap"])

threshold = THRESHOLD[(1 if vcdm > 0 else -1), split] * scale
if decap > 0:
    threshold += DECAP_SHIFT_V * math.log10(decap / DECAP_REFERENCE_F)
gate = 7.0 * abs(vcdm) / threshold
end = 4

if mode == "falling":
    gate = 10 - abs(vcdm) / 250
elif mode == "short":
    end = 2.5
elif mode == "crash":
    sys.exit(1)
elif mode == "timestep":
    print("doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node")

gate_line = f"gate_v = {gate:.6g}"
if mode == "garbled":
    gate_line = "gate_v = 7.1.2"
elif mode == "missing":
    gate_line = ""
elif mode == "twice":
    gate_line += "\n" + gate_line
elif mode == "negative":
    gate_line = "gate_v = -1"

print("Note: fake ngspice")
print(gate_line)
print(f"rail_v = {gate / 3:.6g}")
print(f"current_a = {abs(vcdm) / 100:.6g}")
print(f"end_ns = {end}")
