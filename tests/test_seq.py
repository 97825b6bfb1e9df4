# -----------------------------------------------------------------------------
# test_seq.py    Sequencer bench parser and kit-cell netlist writer
# -----------------------------------------------------------------------------
import copy
import json
import os
import sys

import pytest

from conftest import CASES, ROOT

from measure import seq_bench  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "flow"))
import seq_spice  # noqa: E402

KIT_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                         "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


# ---- Bench output --------------------------------------------------------------

def bench_text(failed=(), unknown=None, summary=None, drop=None, extra=()):
    unknown = unknown or {}
    lines = []
    for name in seq_bench.RESETS:
        lines.append(f"RESET {name} unknown={unknown.get(name, 0)}")
    for name in seq_bench.CHECKS:
        if name == drop:
            continue
        lines.append(f"FAIL {name}: word 11110110, expected 11111001" if name in failed
                     else f"PASS {name}")
    lines.extend(extra)
    if summary is None:
        checks = len(seq_bench.CHECKS) - (drop is not None)
        summary = (checks, len(failed), sum(unknown.values()))
    lines.append("SUMMARY checks=%d failures=%d x_outputs=%d" % summary)
    return "\n".join(lines) + "\n"


def test_bench_clean():
    assert seq_bench.parse(bench_text()) == (0, 0, [])


def test_bench_failures_and_unknowns():
    failed = ["good.result", "abort_snk"]
    failures, x_outputs, lines = seq_bench.parse(
        bench_text(failed=failed, unknown={"during": 8, "after_test": 3}))
    assert (failures, x_outputs) == (2, 11)
    assert lines[0].startswith("FAIL good.result:")


@pytest.mark.parametrize("text", [
    "",
    bench_text().replace("SUMMARY", "SUMMERY"),
    bench_text(drop="good.sequence"),
    bench_text(drop="done_order"),
    bench_text(drop="low_15.off_src"),
    bench_text(extra=["PASS good.sequence"]),
    bench_text(extra=["VCD info: dumpfile cr_testseq_tb.vcd opened for output."]),
    bench_text(extra=["FAIL watchdog: the bench did not finish"]),
    bench_text(summary=(len(seq_bench.CHECKS), 1, 0)),
    bench_text() + "PASS good.sequence\n",
    "\n".join(bench_text().splitlines()[:-1]) + "\n",
    bench_text().replace("RESET after unknown=0\n", ""),
    bench_text().replace("unknown=0", "unknown=x", 1),
])
def test_bench_garbled(text):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse(text)


# ---- Netlist writer ------------------------------------------------------------

def known():
    with open(os.path.join(CASES, "seq_netlist_known.json")) as f:
        return json.load(f)


def pins():
    return seq_spice.kit_pins(os.path.join(CASES, "seq_cells.spice"))


def test_netlist_known():
    text, cells = seq_spice.write(known(), pins())
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert cells == 5
    assert lines == [
        ".subckt seqcase VDD VSS clk d q bus_1 bus_0",
        "x1 d_inverted d VDD VSS sg13g2_inv_1",
        "x2 bus_0 q n8 VDD VSS sg13g2_nand2_1",
        "xflop q clk d_inverted n8 VDD VSS sg13g2_dfrbpq_1",
        "xtie_high n8 VDD VSS sg13g2_tiehi",
        "xtie_low bus_1 VDD VSS sg13g2_tielo",
        ".ends seqcase",
    ]


def test_kit_pin_order():
    order = seq_spice.kit_pins(KIT_SPICE)
    assert order["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert order["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    assert order["sg13g2_tiehi"] == ["L_HI", "VDD", "VSS"]


def edited(change):
    design = copy.deepcopy(known())
    change(design["modules"]["seqcase"])
    return design


@pytest.mark.parametrize("change", [
    lambda m: m["cells"]["flop"]["connections"].update(RESET_B=["1"]),
    lambda m: m["cells"]["flop"]["connections"].pop("D"),
    lambda m: m["cells"]["flop"].update(type="sg13g2_dfrbp_9"),
    lambda m: m["cells"]["flop"]["connections"].update(QN=[9]),
    lambda m: m["cells"].pop("tie_low"),
    lambda m: m["cells"].pop("tie_high"),
    lambda m: m["ports"]["bus"].update(bits=[5, 4]),
    lambda m: m["ports"]["q"].update(direction="inout"),
    lambda m: m["cells"]["$abc$1$inv"]["connections"].update(Y=[4]),
])
def test_netlist_faulty(change):
    with pytest.raises(seq_spice.NetlistError):
        seq_spice.write(edited(change), pins())


def test_netlist_garbled_files(tmp_path):
    good = os.path.join(CASES, "seq_netlist_known.json")
    kit = os.path.join(CASES, "seq_cells.spice")
    out = tmp_path / "out.spice"
    truncated = tmp_path / "truncated.json"
    truncated.write_text(open(good).read()[:400])
    assert seq_spice.main([str(truncated), kit, str(out)]) == 1
    assert seq_spice.main([str(tmp_path / "none.json"), kit, str(out)]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    assert seq_spice.main([good, str(empty), str(out)]) == 1
    assert not out.exists()
    assert seq_spice.main([good, kit, str(out)]) == 0
    assert out.read_text().startswith("* seqcase")
