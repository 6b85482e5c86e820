"""ngspice processes: deck templates rendered, one thread a run, markers read as ngspice prints them."""
from __future__ import annotations

import os
import re
import subprocess
import threading
import time
from pathlib import Path

import jinja2
import numpy as np

from ..errors import UdtwinError

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
DECKS = Path(__file__).parent / "decks"
# Turns a hang into a failure; it is not a limit of the work (points are limited by count).
HANG_GUARD_S = 1800


class SpiceError(UdtwinError):
    """A run that failed: names the deck and the log."""


_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True)


def model_lines(process: str) -> list[str]:
    """The `.param` and `.include` lines of the `.lib PROCESS` section, with absolute paths."""
    lib = COMBINED / "sky130.lib.spice"
    if not lib.is_file():
        raise SpiceError(f"no device models at {lib}")
    text = lib.read_text().splitlines()
    try:
        start = text.index(f".lib {process}")
    except ValueError:
        raise SpiceError(f"{lib} has no section .lib {process}") from None
    out = []
    for line in text[start + 1:]:
        if line.startswith(".endl"):
            return out
        s = line.strip()
        if s.startswith(".param"):
            out.append(s)
        elif s.startswith(".include"):
            path = COMBINED / s.split(None, 1)[1].strip().strip('"')
            if not path.is_file():
                raise SpiceError(f"model file {path} named by .lib {process} is missing")
            out.append(f".include {path}")
    raise SpiceError(f"{lib}: section .lib {process} has no .endl")


def render(template: str, **kw) -> str:
    return _env.get_template(template).render(**kw)


def run(deck_text: str, folder: Path, name: str, on_marker=None, marker="UDTWIN_[A-Z]+") -> tuple[str, float, list]:
    """Write DECK into FOLDER/NAME.sp, run ngspice -b there and call on_marker(id) for every
    `echo MARKER id rest` line as ngspice prints it, as on_marker(tag, id, rest) (a file that
    ngspice wrote before the echo is complete by then). Returns (log text, seconds, [(tag, id)]).
    A non-zero exit or an error line raises; the caller checks that every marker came."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    cmd = ["stdbuf", "-oL", "ngspice", "-b", deck.name]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    seen = []
    lines = []
    with open(log, "w") as fh:
        proc = subprocess.Popen(cmd, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, env=env)
        hung = threading.Event()

        def end_hang():   # ends a run that hangs, silent or not
            hung.set()
            proc.kill()

        guard = threading.Timer(HANG_GUARD_S, end_hang)
        guard.start()
        try:
            for line in proc.stdout:
                fh.write(line)
                lines.append(line)
                m = re.match(rf"\s*({marker})\s+(\S+)(.*)", line)
                if m:
                    seen.append((m.group(1), m.group(2)))
                    if on_marker is not None:
                        on_marker(m.group(1), m.group(2), m.group(3).strip())
            rc = proc.wait()
        except BaseException:
            proc.kill()
            proc.wait()
            raise
        finally:
            guard.cancel()
    if hung.is_set():
        raise SpiceError(f"ngspice hung past {HANG_GUARD_S} s and was ended: deck {deck}, log {log}")
    text = "".join(lines)
    if rc != 0:
        raise SpiceError(f"ngspice exited {rc}: deck {deck}, log {log}")
    bad = [l for l in lines if re.search(r"^\s*(error|Error|ERROR)\b|doAnalyses|timestep too small|"
                                         r"simulation\(s\) aborted|no such vector|unknown parameter", l)]
    if bad:
        raise SpiceError(f"ngspice reported {bad[0].strip()!r}: deck {deck}, log {log}")
    return text, time.monotonic() - t0, seen


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    with open(path) as fh:
        header = fh.readline().split()
        try:
            data = np.loadtxt(fh, ndmin=2)
        except ValueError as e:
            raise SpiceError(f"{path}: unreadable wrdata ({e})") from None
    if not header or data.shape[0] < 3 or data.shape[1] != len(header):
        raise SpiceError(f"{path}: wrdata has {data.shape} for columns {header}")
    return {h.lower(): data[:, k] for k, h in enumerate(header)}
