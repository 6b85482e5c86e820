"""The closed form of a two-segment capacitor behind a ramp and resistor against the replay's own
ngspice run of the written pair, over every ramp case of a record of `udtwin replay` (branch
receiver-replay-all): the largest difference as a share of 5 % or 2 ps."""
import json
import sys

from udtwin.char import receiver

LEVELS = receiver.Levels(0.2, 0.5, 0.8)     # both kits: slew 20/80 %, input 50 %, derate 1.0
SPLITS = {"step": 0.0, "ramp 0.25": 0.25, "ramp 0.75": 0.75}


def share(real, got):
    return abs(got - real) / max(0.05 * abs(real), 0.002)


def main(paths):
    for path in paths:
        doc = json.load(open(path))
        worst, count = (0.0, None), 0
        for c in doc["cases"]:
            if c["driver"] != "ramp" or c["error"] or not c["got"]:
                continue
            split = SPLITS[c["kind"]]
            ramp = split * c["aim"] * 1e-9 / 0.6 if split else 1e-15
            c1, c2 = (x * 1e-12 for x in c["models"]["written"])
            t50 = receiver.crossing_time(LEVELS.mid, c1, c2, c["ohm"], ramp, LEVELS.mid)
            delay = (t50 - ramp * LEVELS.mid) * 1e9
            tran = receiver.transition(LEVELS, c1, c2, c["ohm"], ramp) * 1e9
            got = c["got"]["written"]
            s = max(share(got[0], delay), share(got[1], tran))
            count += 1
            if s > worst[0]:
                worst = (s, f"{c['target']}, {c['kind']}, {c['load'] * 1e3:.4g} fF")
        run = doc["run"]
        print(f"{path}: `{run['command']}` of {run['date']} at commit {run['commit']}: {count} ramp cases, "
              f"largest difference {worst[0]:.3f} of 5 % or 2 ps ({worst[1]})")


if __name__ == "__main__":
    main(sys.argv[1:])
