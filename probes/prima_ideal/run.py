"""Runs ideal.tcl at every test point, with the SPEF pi net and with a lumped set_load.

Usage (from anywhere): python3 probes/prima_ideal/run.py
Logs: runs/sta_<point>_{spef,lumped}.out, SPEF files runs/<point>.spef.
"""
import hashlib
import os
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
RUNS = HERE / "runs"

# name: input slew (ns), near C at u1/Y (pF), far C at port y (pF)
POINTS = {
    "slow_light": (1.3, 0.0006, 0.0002),
    "fast_light": (0.014, 0.0006, 0.0002),
    "middle": (0.3, 0.004, 0.006),
    "heavy": (0.1, 0.03, 0.05),
    "slow_heavy": (1.3, 0.03, 0.05),
}

SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "ideal"
*DATE "{date}"
*VENDOR "udtwin"
*PROGRAM "probes/prima_ideal/run.py"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET y {total:.10g}
*CONN
*I u1:Y O
*P y O
*CAP
1 u1:Y {near:.10g}
2 y {far:.10g}
*RES
1 u1:Y y 0.001
*END
"""


def sta(point: str, mode: str, env: dict) -> None:
    log = RUNS / f"sta_{point}_{mode}.out"
    with log.open("w") as out:
        # the mode is chosen by which of SPEF and LOAD is set, so neither is inherited
        rc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "ideal.tcl"], cwd=HERE,
                            env={**{k: v for k, v in os.environ.items() if k not in ('SPEF', 'LOAD')}, **env}, stdout=out, stderr=subprocess.STDOUT).returncode
    print(f"{point} {mode}: exit {rc}, {log.relative_to(HERE)}")


def main() -> None:
    RUNS.mkdir(exist_ok=True)
    date = subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M:%S UTC"], capture_output=True, text=True).stdout.strip()
    version = subprocess.run(["sta", "-version"], capture_output=True, text=True).stdout.strip()
    commit = subprocess.run(["git", "-C", str(HERE), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip()
    library = hashlib.md5((HERE / "ideal.lib").read_bytes()).hexdigest()
    (RUNS / "run_info.out").write_text(f"date {date}\nsta {version}\ncommit {commit}\nideal.lib md5 {library}\n")

    for point, (slew, near, far) in POINTS.items():
        spef = RUNS / f"{point}.spef"
        spef.write_text(SPEF.format(date=date, total=near + far, near=near, far=far))
        sta(point, "spef", {"SLEW": str(slew), "SPEF": str(spef)})
        sta(point, "lumped", {"SLEW": str(slew), "LOAD": f"{near + far:.10g}"})


if __name__ == "__main__":
    main()
