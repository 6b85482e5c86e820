"""Read and rewrite the output_current vectors of one timing arc in a small Liberty file."""
import re

import numpy as np

VECTOR = re.compile(r'(vector \("\w+"\) \{\s*reference_time : )([^;]+);(\s*index_1 \(")([^"]+)("\);\s*index_2 \(")'
                    r'([^"]+)("\);\s*index_3 \(")([^"]+)("\);\s*values \(")([^"]+)("\);)')


def timing_span(text, related_pin):
    """Start and end of the timing group of one related pin."""
    start = text.index(f'related_pin : "{related_pin}";\n                timing_sense')
    start = text.rindex("timing ()", 0, start)
    depth = 0
    for k in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return start, k + 1
    raise ValueError("timing group is not closed")


def group_span(text, name, start, end):
    head = text.index(f"{name} ()", start, end)
    depth = 0
    for k in range(text.index("{", head), end):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return head, k + 1
    raise ValueError(f"{name} is not closed")


def numbers(field):
    return np.array([float(x) for x in field.split(",")])


def text_of(values):
    return ", ".join(f"{x:.7g}" for x in values)


def vectors(text, related_pin, edge):
    """Every vector of output_current_EDGE of the arc: dict of ref, slew, load, time, current (ns, pF, mA)."""
    start, end = group_span(text, f"output_current_{edge}", *timing_span(text, related_pin))
    out = []
    for m in VECTOR.finditer(text, start, end):
        out.append({"ref": float(m.group(2)), "slew": float(m.group(4)), "load": float(m.group(6)),
                    "time": numbers(m.group(8)), "current": numbers(m.group(10))})
    return out


def rewrite(text, related_pin, edge, change):
    """Apply change(vector dict) -> (time, current) to every vector of the arc's edge."""
    start, end = group_span(text, f"output_current_{edge}", *timing_span(text, related_pin))

    def one(m):
        v = {"ref": float(m.group(2)), "slew": float(m.group(4)), "load": float(m.group(6)),
             "time": numbers(m.group(8)), "current": numbers(m.group(10))}
        time, current = change(v)
        return (m.group(1) + m.group(2) + ";" + m.group(3) + m.group(4) + m.group(5) + m.group(6) + m.group(7)
                + text_of(time) + m.group(9) + text_of(current) + m.group(11))

    return text[:start] + VECTOR.sub(one, text[start:end]) + text[end:]


def charge(time, current):
    """Trapezoidal charge (pC for ns and mA)."""
    return float(np.trapezoid(current, time))
