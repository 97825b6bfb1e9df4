# -----------------------------------------------------------------------------
# test_seq_state.py    Initial state of the kit-cell sequencer
# -----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest
from conftest import CASES, ROOT

NETLIST = os.path.join(CASES, "seq_state_netlist.spice")


def seq_state(*args):
    return subprocess.run([sys.executable, "-m", "measure.seq_state", *args],
                          cwd=ROOT, capture_output=True, text=True)


def slave_levels(out):
    """{instance: level of net5} from the .ic lines."""
    levels = {}
    for line in out.splitlines():
        if line.startswith(".ic"):
            first, second = line.split()[1:3]
            name = first.split(".")[2]
            levels[name] = first.split("=")[1]
            assert second == f"v(xip.xseq.{name}.net2)=" + ("0" if levels[name] == "{vdd}" else "{vdd}")
    return levels


@pytest.mark.parametrize("state,expect", [
    ("1", {"x1": "{vdd}", "x2": "0"}),          # bit 0 of the bus on state_0
    ("2", {"x1": "0", "x2": "{vdd}"}),
])
def test_bus_bits(state, expect):
    r = seq_state(NETLIST, "xip.xseq", f"state={state}", "conv_en=1", "word=128")
    assert r.returncode == 0, r.stderr
    levels = slave_levels(r.stdout)
    assert {k: levels[k] for k in expect} == expect
    assert levels["x5"] == "{vdd}"


@pytest.mark.parametrize("conv_en,level", [("0", "{vdd}"), ("1", "0")])
def test_inverted_output(conv_en, level):
    # x3 holds conv_en through the inverter x4
    r = seq_state(NETLIST, "xip.xseq", "state=0", f"conv_en={conv_en}", "word=0")
    assert r.returncode == 0, r.stderr
    assert slave_levels(r.stdout)["x3"] == level


@pytest.mark.parametrize("args,says", [
    (["state=0", "word=0"], "no named signal"),                    # conv_en left unset
    (["state=0", "conv_en=0", "word=0", "done=1"], "holds done"),  # a name that sets nothing
    (["state=x", "conv_en=0", "word=0"], "whole number"),
])
def test_refuses(args, says):
    r = seq_state(NETLIST, "xip.xseq", *args)
    assert r.returncode != 0 and says in r.stderr, r.stderr
    assert ".ic" not in r.stdout


def test_missing_and_garbled_netlist(tmp_path):
    r = seq_state(str(tmp_path / "none.spice"), "xip.xseq", "state=0")
    assert r.returncode != 0 and "cannot read" in r.stderr
    bad = tmp_path / "bad.spice"
    bad.write_text("x1 state_0 gclk n10 VDD VSS sg13g2_dfrbpq_1\n")     # RESET_B missing
    r = seq_state(str(bad), "xip.xseq", "state=0")
    assert r.returncode != 0 and "pins" in r.stderr
    bad.write_text("* nothing here\n")
    r = seq_state(str(bad), "xip.xseq", "state=0")
    assert r.returncode != 0 and "no sg13g2_dfrbpq_1" in r.stderr
