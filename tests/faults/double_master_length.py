#!/usr/bin/env python3
# Deliberate test bug: a build step of the fault dfxtp_1_master_length, never part of the product.
# It doubles the channel length of one transistor of the master loop in the characteriser's input
# netlist. The transistor is the first that recognition lists in the first loop of the .function file
# and in no other loop, and the step fails when there is none or its line has no length.
import re
import sys

if len(sys.argv) != 3:
    sys.exit("usage: double_master_length.py NETLIST FUNCTION")
netlist, function = sys.argv[1:]

loops = []
for line in open(function):
    fields = line.split()
    if fields and fields[0] == "loop" and "devices" in fields:
        loops.append(fields[fields.index("devices") + 1:])
if not loops:
    sys.exit(function + ": no loop")
others = {device for loop in loops[1:] for device in loop}
chosen = next((device for device in loops[0] if device not in others), None)
if chosen is None:
    sys.exit(function + ": every device of the first loop is in another loop too")

lines = open(netlist).read().split("\n")
done = 0
for number, line in enumerate(lines):
    fields = line.split()
    if fields and fields[0].upper() == chosen.upper():
        length = re.search(r"(\bl\s*=\s*)([0-9.eE+-]+)", line)
        if not length:
            sys.exit(netlist + ": " + chosen + " has no length")
        doubled = float(length.group(2)) * 2
        lines[number] = line[:length.start(2)] + repr(doubled) + line[length.end(2):]
        done += 1
if done != 1:
    sys.exit(netlist + ": " + chosen + " found " + str(done) + " times")
open(netlist, "w").write("\n".join(lines))
print("doubled the length of " + chosen + " in " + netlist)
