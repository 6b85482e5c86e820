#!/usr/bin/env python3
"""Write a copy of a Liberty file with every receiver_capacitance1/2 value doubled, or (control) with
the capacitance, rise_capacitance and fall_capacitance of one input pin doubled.
Usage: python3 doubled.py IN.lib OUT.lib [CELL/PIN] (prints what it doubled)."""
import re
import sys

text = open(sys.argv[1]).read()
count = 0


def double_values(m):
    global count
    count += 1
    values = re.sub(r'"([^"]*)"', lambda v: '"' + ", ".join(f"{2 * float(x):.8g}" for x in v.group(1).split(",")) + '"',
                    m.group(2))
    return m.group(1) + values


def double_number(m):
    global count
    count += 1
    return f"{m.group(1)}{2 * float(m.group(2)):.8g};"


if len(sys.argv) == 3:
    # a receiver_capacitance table: its header, then its values up to the closing ");"
    pattern = re.compile(r'(receiver_capacitance[12]_(?:rise|fall) \([^)]*\) \{[^}]*?values \()(.*?\);)', re.S)
    out = pattern.sub(double_values, text)
    what = "receiver_capacitance tables"
else:
    cell, pin = sys.argv[3].split("/")
    start = text.index(f'cell ("{cell}")')
    start = text.index(f'pin ("{pin}")', start)
    end = text.index("receiver_capacitance", start)
    head = re.sub(r"(\n\s*(?:capacitance|rise_capacitance|fall_capacitance) : )([0-9.eE+-]+);", double_number,
                  text[start:end])
    out = text[:start] + head + text[end:]
    what = f"capacitance attributes of {cell}/{pin}"
open(sys.argv[2], "w").write(out)
print(f"{count} {what} doubled")
