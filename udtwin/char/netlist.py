"""Plain netlist copies: a kit cell's subckt (hd SPICE, hdll CDL) written as an ngspice subckt."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import kits
from ..errors import UdtwinError

MODEL_PREFIX = "sky130_fd_pr__"
# Instance parameters of the sky130_fd_pr MOS subckts (.param l w nf ad as pd ps nrd nrs sa sb sd mult)
# plus ngspice's instance multiplier m.
MODEL_KEYS = ("m", "l", "w", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult")
CDL_ONLY_KEYS = ("topography", "area", "perim")
# Device models a standard cell of these kits may use.
MODELS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt", "nfet_01v8_lvt", "pfet_01v8_lvt", "special_nfet_01v8",
          "special_pfet_01v8", "special_pfet_01v8_hvt")
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")


class NetlistError(UdtwinError):
    """A netlist that is missing, garbled or truncated."""


@dataclass
class Device:
    name: str            # as written in the source (CDL `MMP0`, SPICE `X0` / `XMMP0`)
    nodes: tuple         # (d, g, s, b)
    model: str           # with the sky130_fd_pr__ prefix
    w: float             # um
    l: float             # um
    m: float             # total multiplicity, m * mult
    extra: dict = field(default_factory=dict)  # every other kept key as written, e.g. {"m": "8", "sa": "0.265"}
    line: int = 0        # line number of the device in its source
    order: tuple = ()    # kept keys in the order written (w and l included)

    @property
    def key(self) -> str:
        """Name of the device in a copy: CDL M-devices become X + name."""
        return self.name if self.name[0] in "Xx" else "X" + self.name


@dataclass
class Subckt:
    name: str
    ports: tuple
    devices: list
    source: str
    line: int


def _um(text: str, fmt: str, where: str) -> Decimal:
    """A w or l value in microns. SPICE: plain number = um, suffix `u` = 1e-6 x (kit style
    `650000u` = 0.65 um). CDL: plain number = um; no suffix is understood."""
    m = _NUMBER.fullmatch(text)
    if not m:
        raise NetlistError(f"{where}: {text!r} is not a number")
    try:
        value = Decimal(m.group(1))
    except InvalidOperation:
        raise NetlistError(f"{where}: {text!r} is not a number") from None
    suffix = m.group(2)
    if suffix == "":
        pass
    elif suffix.lower() == "u" and fmt == "spice":
        value = value.scaleb(-6)
    else:
        raise NetlistError(f"{where}: unknown unit suffix {suffix!r} in {text!r} ({fmt} format)")
    if value <= 0:
        raise NetlistError(f"{where}: {text!r} is not positive")
    return value


def _plain(text: str, where: str) -> Decimal:
    """Any other key's value: a plain number without suffix."""
    m = _NUMBER.fullmatch(text)
    if not m:
        raise NetlistError(f"{where}: {text!r} is not a number")
    if m.group(2):
        raise NetlistError(f"{where}: unknown unit suffix {m.group(2)!r} in {text!r}")
    return Decimal(m.group(1))


def _fmt_um(value: float) -> str:
    """Microns as a plain number: 0.65, 1.0, 0.42."""
    return repr(float(value))


def _logical_lines(text: str, source: str):
    """(line number, text) with `+` continuation lines joined; blank lines dropped."""
    out: list[list] = []
    for num, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError(f"{source}:{num}: continuation line without a line to continue")
            out[-1][1] += " " + line.lstrip()[1:].strip()
        else:
            out.append([num, line.strip()])
    return [(n, t) for n, t in out]


def _device(num: int, line: str, fmt: str, source: str) -> Device:
    where = f"{source}:{num}"
    words = line.split()
    pos = [w for w in words if "=" not in w]
    keys = [w for w in words if "=" in w]
    if words[: len(pos)] != pos:
        raise NetlistError(f"{where}: positional field after a key=value in {line!r}")
    if len(pos) != 6:
        raise NetlistError(f"{where}: {len(pos)} fields before the keys, expected 6 "
                           f"(name d g s b model) in {line!r}")
    name, d, g, s, b, model = pos
    if name[0] not in "XxMm":
        raise NetlistError(f"{where}: device {name!r} is neither an X nor an M device")
    bare = model[len(MODEL_PREFIX):] if model.startswith(MODEL_PREFIX) else model
    if bare not in MODELS:
        raise NetlistError(f"{where}: model {model!r} is not a sky130_fd_pr MOS model")
    params: dict[str, str] = {}
    order = []
    for kv in keys:
        k, _, v = kv.partition("=")
        k = k.lower()
        if not k or not v:
            raise NetlistError(f"{where}: key without value (or value without key) {kv!r}")
        if k in params:
            raise NetlistError(f"{where}: key {k} given twice")
        if k in CDL_ONLY_KEYS:
            if fmt != "cdl":
                raise NetlistError(f"{where}: CDL-only key {k} in a {fmt} netlist")
            continue
        if k not in MODEL_KEYS:
            raise NetlistError(f"{where}: key {k!r} is not taken by the device model")
        params[k] = v
        order.append(k)
    for k in ("w", "l"):
        if k not in params:
            raise NetlistError(f"{where}: device {name} has no {k}")
    w = _um(params.pop("w"), fmt, f"{where} w")
    l_ = _um(params.pop("l"), fmt, f"{where} l")
    mult = Decimal(1)
    for k, v in params.items():
        val = _plain(v, f"{where} {k}")
        if k in ("m", "mult", "nf") and (val <= 0 or val != val.to_integral_value()):
            raise NetlistError(f"{where}: {k}={v} is not a positive whole number")
        if k in ("m", "mult"):
            mult *= val
    return Device(name=name, nodes=(d, g, s, b), model=MODEL_PREFIX + bare, w=float(w), l=float(l_),
                  m=float(mult), extra=params, line=num, order=tuple(order))


def _subckts(text: str, source: str, fmt: str, only: str | None = None) -> list[Subckt]:
    """Subckts of `text`; with `only`, just that one (others are not read)."""
    out: list[Subckt] = []
    cur = None
    for num, line in _logical_lines(text, source):
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            if len(words) < 3:
                raise NetlistError(f"{source}:{num}: .subckt line without name and ports: {line!r}")
            if cur is not None:
                raise NetlistError(f"{source}:{num}: .subckt {words[1]} inside .subckt {cur.name} "
                                   "(missing .ends)")
            if only is None or words[1] == only:
                cur = Subckt(words[1], tuple(words[2:]), [], source, num)
            else:
                cur = Subckt(words[1], (), None, source, num)  # skipped
            continue
        if cur is None:
            if low.startswith(".ends"):
                raise NetlistError(f"{source}:{num}: .ends without .subckt")
            continue
        if low.startswith(".ends"):
            words = line.split()
            if len(words) > 2 or (len(words) == 2 and words[1] != cur.name):
                raise NetlistError(f"{source}:{num}: {line!r} does not end .subckt {cur.name}")
            if cur.devices is not None:
                out.append(cur)
            cur = None
            continue
        if cur.devices is None or line.startswith("*"):
            continue
        if line.startswith("."):
            raise NetlistError(f"{source}:{num}: control line {line!r} inside .subckt {cur.name}")
        cur.devices.append(_device(num, line, fmt, source))
    if cur is not None:
        raise NetlistError(f"{source}:{cur.line}: .subckt {cur.name} has no .ends (file truncated?)")
    for sc in out:
        if not sc.devices:
            raise NetlistError(f"{source}:{sc.line}: .subckt {sc.name} has no devices")
        names = [d.key for d in sc.devices]
        dup = {n for n in names if names.count(n) > 1}
        if dup:
            raise NetlistError(f"{source}:{sc.line}: .subckt {sc.name} has devices named twice: {sorted(dup)}")
    return out


def one_subckt(text: str, source: str, fmt: str, name: str | None) -> Subckt:
    found = _subckts(text, source, fmt, only=name)
    if name is not None and not found:
        raise NetlistError(f"{source}: no .subckt {name}")
    if len(found) != 1:
        raise NetlistError(f"{source}: {len(found)} .subckt {name or ''} (expected one)")
    return found[0]


def devices(text: str, source: str = "<text>", cell: str | None = None, fmt: str = "spice") -> list[Device]:
    """Devices of the one subckt in `text` (or of subckt `cell`, a full name).

    `fmt` is "spice" (kit hd SPICE and the copies) or "cdl" (kit hdll CDL); it decides
    only how `w`/`l` suffixes read and whether CDL-only keys are allowed.
    """
    if fmt not in ("spice", "cdl"):
        raise NetlistError(f"unknown netlist format {fmt!r}; formats: spice, cdl")
    return one_subckt(text, source, fmt, cell).devices


def kit_subckt(kit: str, cell: str) -> Subckt:
    """The cell's subckt as read from the kit source."""
    full = kits.lib_cell(kit, cell)
    path = kits.netlist_path(kit)
    return one_subckt(path.read_text(encoding="utf-8"), str(path), kits.kit_info(kit)["netlist_format"], full)


def _pdk_relative(source: str) -> str:
    """A kit file as `$PDK_ROOT/...`, so that a copy names no path of this machine."""
    try:
        rest = Path(source).relative_to(kits.PDK_ROOT)
    except ValueError:
        raise NetlistError(f"kit source {source} is not under PDK_ROOT {kits.PDK_ROOT}") from None
    return f"$PDK_ROOT/{rest.as_posix()}"


def copy_text(kit: str, cell: str) -> str:
    """The plain ngspice copy of the cell's kit subckt."""
    sc = kit_subckt(kit, cell)
    lines = [
        f"* {sc.name} -- plain netlist copy for ngspice",
        f"* generated by: python3 -m udtwin netlist --kits {kit} --cells {cell}",
        f"* source: {_pdk_relative(sc.source)} (.subckt at line {sc.line})",
        "* do not edit: regenerate with the command above",
        f".subckt {sc.name} {' '.join(sc.ports)}",
    ]
    for d in sc.devices:
        keys = []
        for k in d.order:  # as the kit wrote them, w and l in their place
            if k == "w":
                keys.append(f"w={_fmt_um(d.w)}")
            elif k == "l":
                keys.append(f"l={_fmt_um(d.l)}")
            else:
                keys.append(f"{k}={d.extra[k]}")
        lines.append(" ".join([d.key, *d.nodes, d.model, *keys]))
    lines.append(f".ends {sc.name}")
    return "\n".join(lines) + "\n"


def copy_path(kit: str, cell: str, root: str | Path = ".") -> Path:
    return Path(root) / "netlists" / "plain" / kit / f"{cell}.spice"


def write(kit: str, cell: str, root: str | Path = ".") -> Path:
    """Write netlists/plain/{kit}/{cell}.spice under `root`, check it against the kit, return its path."""
    text = copy_text(kit, cell)
    path = copy_path(kit, cell, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="utf-8")
    diffs = compare(kit, cell, path)
    if diffs:
        raise NetlistError(f"{path} differs from the kit right after writing:\n" + "\n".join(diffs))
    return path


def _same(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=0.0)


def heading_diffs(ours: Subckt, theirs: Subckt, pair: str) -> list[str]:
    """Differences of subckt name and port order, each value pair written by `pair` ("{} in copy, {} in kit")."""
    diffs = []
    if ours.name != theirs.name:
        diffs.append("subckt: " + pair.format(ours.name, theirs.name))
    if ours.ports != theirs.ports:
        diffs.append("ports: " + pair.format(" ".join(ours.ports), " ".join(theirs.ports)))
    return diffs


def compare(kit: str, cell: str, copy_path: str | Path) -> list[str]:
    """Differences, device by device, between a copy and the kit source; [] when equal.

    Devices are matched by name (CDL `MMP0` = copy `XMMP0`); compared are nodes, model,
    w, l, m (total multiplicity) and every other kept key (sa, sb, sd, nf, ...); also the
    subckt name and port order.
    """
    kit_sc = kit_subckt(kit, cell)
    path = Path(copy_path)
    if not path.is_file():
        raise NetlistError(f"copy {path} is not on this machine")
    copy_sc = one_subckt(path.read_text(encoding="utf-8"), str(path), "spice", None)
    diffs = heading_diffs(copy_sc, kit_sc, "{} in copy, {} in kit")
    kit_devs = {d.key: d for d in kit_sc.devices}
    copy_devs = {d.key: d for d in copy_sc.devices}
    for name in kit_devs.keys() - copy_devs.keys():
        diffs.append(f"{name}: in kit ({kit_sc.source}:{kit_devs[name].line}), not in copy")
    for name in copy_devs.keys() - kit_devs.keys():
        diffs.append(f"{name}: in copy ({path}:{copy_devs[name].line}), not in kit")
    for name, kd in kit_devs.items():
        cd = copy_devs.get(name)
        if cd is None:
            continue
        at = f"(copy {path}:{cd.line}, kit {kit_sc.source}:{kd.line})"
        if cd.nodes != kd.nodes:
            diffs.append(f"{name}: nodes {' '.join(cd.nodes)} in copy, {' '.join(kd.nodes)} in kit {at}")
        if cd.model != kd.model:
            diffs.append(f"{name}: model {cd.model} in copy, {kd.model} in kit {at}")
        for attr in ("w", "l", "m"):
            a, b = getattr(cd, attr), getattr(kd, attr)
            if not _same(a, b):
                diffs.append(f"{name}: {attr} {a:g} in copy, {b:g} in kit {at}")
        others = (set(cd.extra) | set(kd.extra)) - {"m", "mult"}
        for k in sorted(others):
            a, b = cd.extra.get(k), kd.extra.get(k)
            if a is None or b is None or not _same(float(a), float(b)):
                diffs.append(f"{name}: {k} {a if a is not None else 'absent'} in copy, "
                             f"{b if b is not None else 'absent'} in kit {at}")
    return sorted(diffs)
