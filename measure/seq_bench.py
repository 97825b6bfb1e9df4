#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# seq_bench.py    Icarus bench of the test sequencer
# -----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile

from measure.runner import run_folder

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/cr_testseq.sv", "tb/cr_regulator_model.sv", "tb/cr_testseq_tb.sv"]
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
TOP = "cr_testseq_tb"

# ---- What the bench must print -------------------------------------------------
PARTS = ["good", "lo_stuck_0", "lo_stuck_1", "hi_stuck_0", "hi_stuck_1", "leaky_sink",
         "dead_source", "dead_sink", "good_again", "good_after_reset"]
GOOD_RUNS = ["good", "good_again", "good_after_reset"]
ABORTS = ["abort_src", "abort_snk", "abort_off_src", "abort_off", "abort_strobe", "abort_last_edge"]
RESETS = ["during", "after", "in_test", "after_test"]
REFRESHES = ["conv_en", "src_en", "snk_en", "clk_cmp", "count", "qualify_count", "end_conv_en",
             "end_src_en", "end_count", "end_qualify_count", "end_exit"]
PULSES = ["pulse_1", "pulse_15", "pulse_longest", "qualify_edge"]
LOW_RUNS = ["low_1", "low_15", "low_longest"]
END_LOWS = ["end_low_1", "end_low_15", "end_low_longest", "end_low_exact"]

CHECKS = (["reset." + name for name in RESETS] + ["idle_quiet"]
          + ["refresh." + name for name in REFRESHES] + PULSES
          + [f"{part}.{aspect}" for part in PARTS for aspect in ("start", "sequence", "result", "exit")]
          + [f"{part}.end_quiet" for part in GOOD_RUNS]
          + ["release_at_done", "done_edge"]
          + [f"{run}.{aspect}" for run in LOW_RUNS
             for aspect in ("start", "src", "snk", "off_src", "off", "result", "exit")]
          + END_LOWS + ABORTS + [f"{name}_quiet" for name in ABORTS] + ["state_steps", "done_order"])

PASS_LINE = re.compile(r"PASS (\S+)")
FAIL_LINE = re.compile(r"FAIL (\S+):(.*)")
RESET_LINE = re.compile(r"RESET (\S+) unknown=(\d+)")
SUMMARY_LINE = re.compile(r"SUMMARY checks=(\d+) failures=(\d+) x_outputs=(\d+)")


class BenchError(Exception):
    pass


# ---- Parser --------------------------------------------------------------------

def parse(text, checks=CHECKS, resets=RESETS):
    """(failures, x_outputs, [failed check lines]) from the bench's output."""
    seen = {}
    unknown = {}
    failed = []
    summary = None
    lines = text.splitlines()
    if not lines:
        raise BenchError("the bench printed nothing")
    for number, line in enumerate(lines, 1):
        if summary is not None:
            raise BenchError(f"line {number} after the summary: {line!r}")
        if m := PASS_LINE.fullmatch(line):
            name, ok = m.group(1), True
        elif m := FAIL_LINE.fullmatch(line):
            name, ok = m.group(1), False
            failed.append(line)
        elif m := RESET_LINE.fullmatch(line):
            if m.group(1) in unknown or m.group(1) not in resets:
                raise BenchError(f"line {number}: unexpected or repeated reset line {line!r}")
            unknown[m.group(1)] = int(m.group(2))
            continue
        elif m := SUMMARY_LINE.fullmatch(line):
            summary = tuple(int(g) for g in m.groups())
            continue
        else:
            raise BenchError(f"line {number} not understood: {line!r}")
        if name not in checks or name in seen:
            raise BenchError(f"line {number}: unexpected or repeated check {name!r}")
        seen[name] = ok

    if summary is None:
        raise BenchError("no summary line: the bench did not finish")
    missing = [name for name in checks if name not in seen]
    if missing:
        raise BenchError("checks missing: " + ", ".join(missing))
    missing = [name for name in resets if name not in unknown]
    if missing:
        raise BenchError("reset lines missing: " + ", ".join(missing))
    failures = sum(1 for ok in seen.values() if not ok)
    x_outputs = sum(unknown.values())
    if summary != (len(seen), failures, x_outputs):
        raise BenchError(f"summary {summary} disagrees with the lines "
                         f"({len(seen)}, {failures}, {x_outputs})")
    return failures, x_outputs, failed


# ---- Compile and run -----------------------------------------------------------

def run(work):
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    image = os.path.join(work, "cr_testseq_tb.vvp")
    compile_cmd = (["iverilog", "-g2012", "-I", os.path.join(ROOT, "tb"), "-s", TOP, "-o", image]
                   + [os.path.join(ROOT, s) for s in SOURCES]
                   + [os.path.join(cells, c) for c in CELL_MODELS])
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise BenchError("iverilog failed:\n" + result.stderr[-4000:])
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, "seq_bench.log"), "w") as f:
        f.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n" + result.stderr[-4000:])
    if result.stderr.strip():
        raise BenchError("vvp wrote to stderr:\n" + result.stderr[-4000:])
    return result.stdout


def main():
    work = run_folder(None) or tempfile.mkdtemp(prefix="seq_bench_")
    try:
        failures, x_outputs, failed = parse(run(work))
    except (OSError, BenchError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    for line in failed:
        print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"x_outputs = {x_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
