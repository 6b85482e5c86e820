#!/usr/bin/env python3
"""Write the library header, its templates and one cell group of a written library to a small .lib.

Usage: small_lib.py SOURCE.lib CELL OUT.lib
"""
import sys
from pathlib import Path


def group_end(lines, start):
    depth = 0
    for k in range(start, len(lines)):
        depth += lines[k].count("{") - lines[k].count("}")
        if depth == 0:
            return k
    raise SystemExit(f"group at line {start + 1} is not closed")


def main():
    source, cell, out = sys.argv[1:4]
    lines = Path(source).read_text().splitlines()
    cells = [k for k, line in enumerate(lines) if line.strip().startswith("cell (")]
    wanted = next(k for k in cells if f'"{cell}"' in lines[k])
    header = lines[:cells[0]]
    body = lines[wanted:group_end(lines, wanted) + 1]
    Path(out).write_text("\n".join(header + body + ["}", ""]))


if __name__ == "__main__":
    main()
