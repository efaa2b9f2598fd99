#!/usr/bin/env python3
# Deliberate test bug: a build step of the fault dfrtp_4_swapped_edges, never part of the product.
# It damages a written Liberty file by swapping cell_rise with cell_fall and rise_transition with
# fall_transition on one timing arc, and it fails when it finds no such arc to damage.
import re
import sys

swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
        "rise_transition": "fall_transition", "fall_transition": "rise_transition"}

if len(sys.argv) != 5:
    sys.exit("usage: swap_clk_q_edges.py LIBERTY CELL PIN RELATED_PIN")
path, cell, pin, related = sys.argv[1:]
lines = open(path).read().split("\n")

# group headers and their depth
stack = []
timing_start = None
swapped = 0
for number, line in enumerate(lines):
    header = re.match(r'\s*(\w+)\s*\((.*)\)\s*\{\s*$', line)
    if header:
        names = re.findall(r'"([^"]*)"|([^\s,"]+)', header.group(2))
        name = (names[0][0] or names[0][1]) if names else ""
        stack.append((header.group(1), name, number))
        continue
    related_line = re.match(r'\s*related_pin\s*:\s*"?(\w+)"?\s*;', line)
    if related_line and related_line.group(1) == related and len(stack) >= 3:
        inside = [(kind, name) for kind, name, _ in stack[-3:]]
        if inside == [("cell", cell), ("pin", pin), ("timing", "")]:
            timing_start = stack[-1][2]
    if line.strip() == "}" and stack:
        kind, name, start = stack.pop()
        if kind == "timing" and start == timing_start:
            for k in range(start + 1, number):
                table = re.match(r'(\s*)(\w+)(\s*\(.*)$', lines[k])
                if table and table.group(2) in swap:
                    lines[k] = table.group(1) + swap[table.group(2)] + table.group(3)
                    swapped += 1
            timing_start = None

if swapped != 4:
    sys.exit(f"{path}: found {swapped} of the 4 tables of {related} to {pin} in {cell}")
open(path, "w").write("\n".join(lines))
print(f"{path}: swapped rise and fall of {related} to {pin} in {cell}")
