#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run.py    cr_testseq through ORFS, then slack and violations
# -----------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
WORK = os.path.join(ROOT, "build", "flow")
DESIGN = os.path.join("ihp-sg13g2", "cr_testseq", "base")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STA_KEYS = ("setup_ns", "hold_ns", "slew_violations", "cap_violations", "fanout_violations")
FAILED = re.compile(r"^(Error|\[ERROR|Signal \d+ received)", re.M)


class FlowError(Exception):
    pass


# ---- Parsers -------------------------------------------------------------------

def parse_sta(text, antenna=False):
    """{figure: value} from one corner's sta.tcl session."""
    if m := FAILED.search(text):
        raise FlowError(f"openroad failed: {m.group(0)}")
    keys = STA_KEYS + (("antenna_nets",) if antenna else ())
    found = {}
    for line in text.splitlines():
        if m := re.fullmatch(r"worst slack (max|min) (\S+)", line.strip()):
            key, value = ("setup_ns" if m.group(1) == "max" else "hold_ns"), m.group(2)
        elif m := re.fullmatch(r"figure (\w+) (\S+)", line.strip()):
            key, value = m.group(1), m.group(2)
        else:
            continue
        if key not in keys or key in found:
            raise FlowError(f"unexpected or repeated line: {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"not a number: {line!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"no constrained path: {line!r}")
        if not key.endswith("_ns") and (number < 0 or number != int(number)):
            raise FlowError(f"not a count: {line!r}")
        found[key] = number
    missing = [k for k in keys if k not in found]
    if missing:
        raise FlowError("figures missing: " + ", ".join(missing))
    return found


def drc_count(report_text, metrics):
    """Routing DRC violations: the report's entries, checked against the route metrics."""
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"route metrics have no {key}")
    counted = int(metrics[key])
    if counted < 0:
        raise FlowError(f"route metrics: {key} = {counted}")
    return max(listed, counted)


def combine(corners, drc):
    """Worst slack over the corners and every violation counted once."""
    if set(corners) != set(CORNERS):
        raise FlowError("corners timed: " + ", ".join(sorted(corners)))
    setup = min(c["setup_ns"] for c in corners.values())
    hold = min(c["hold_ns"] for c in corners.values())
    violations = drc + sum(int(c.get("antenna_nets", 0)) for c in corners.values())
    for c in corners.values():
        violations += int(c["slew_violations"] + c["cap_violations"] + c["fanout_violations"])
    return setup, hold, violations


# ---- Runs ----------------------------------------------------------------------

def run_flow(flow_home, cores):
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW}/config.mk",
               f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    with open(os.path.join(WORK, "flow.log"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped (exit {result.returncode}): see {WORK}/flow.log")


def run_sta(flow_home, corner, antenna):
    results = os.path.join(WORK, "results", DESIGN)
    env = dict(os.environ,
               SEQ_ODB=os.path.join(results, "6_final.odb"),
               SEQ_SPEF=os.path.join(results, "6_final.spef"),
               SEQ_SDC=os.path.join(FLOW, "cr_testseq.sdc"),
               SEQ_LIB=os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib", CORNERS[corner]),
               SEQ_ANTENNA="1" if antenna else "0")
    for name in ("SEQ_ODB", "SEQ_SPEF", "SEQ_LIB"):
        if not os.path.exists(env[name]):
            raise FlowError(f"missing {env[name]}")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                             os.path.join(FLOW, "sta.tcl")],
                            capture_output=True, text=True, env=env)
    with open(os.path.join(WORK, f"sta_{corner}.log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad exited with {result.returncode} at the {corner} corner")
    return parse_sta(result.stdout + result.stderr, antenna)


def read(path):
    if not os.path.exists(path):
        raise FlowError(f"missing {path}")
    with open(path) as f:
        return f.read()


def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    cores = int(os.environ.get("FLOW_CORES", os.cpu_count() or 1))
    start = time.time()
    try:
        run_flow(flow_home, cores)
        drc = drc_count(read(os.path.join(WORK, "reports", DESIGN, "5_route_drc.rpt")),
                        json.loads(read(os.path.join(WORK, "logs", DESIGN, "5_2_route.json"))))
        corners = {c: run_sta(flow_home, c, antenna=(c == "slow")) for c in CORNERS}
        setup, hold, violations = combine(corners, drc)
    except (OSError, ValueError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {time.time() - start:.0f} s wall time on {cores} cores", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
