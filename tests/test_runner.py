# -----------------------------------------------------------------------------
# test_runner.py    signoff's environment, ngspice runs and the netlist check
# -----------------------------------------------------------------------------
import os

import pytest
from conftest import ROOT
from measure import runner as R
from measure import waveform as M

DIVIDER = """* divider, 1 V over 1 k and 3 k
v1   in   0    1
r1   in   out  1k
r2   out  0    3k
.control
op
let x = v(out)
echo "vout = $&x"
{extra}.endc
.end
"""


# ---- signoff's environment -----------------------------------------------------

def signoff_env(monkeypatch, tmp_path, vdd="1.2"):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", vdd)


def test_environment_known(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path)
    run = R.environment("bench")
    assert run == (str(tmp_path), "header.spice", "cells.spice", 1.2)
    assert run.vdd == 1.2 and run.folder == str(tmp_path)


@pytest.mark.parametrize("name,vdd", [("SIGNOFF_DIR", "1.2"), ("SIGNOFF_HEADER", "1.2"),
                                      ("SIGNOFF_NETLIST", "1.2"), ("SIGNOFF_VDD", "1.2"), (None, "1,2")])
def test_environment_missing_or_garbled_exits_2(monkeypatch, tmp_path, capsys, name, vdd):
    signoff_env(monkeypatch, tmp_path, vdd)
    if name:
        monkeypatch.delenv(name)
    with pytest.raises(SystemExit) as stop:
        R.environment("bench")
    assert stop.value.code == 2
    assert capsys.readouterr().out.startswith("bench: needs signoff's environment")


def test_run_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert R.run_folder() == "." and R.run_folder(None) is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert R.run_folder() == str(tmp_path)


# ---- Runs ----------------------------------------------------------------------

def test_ngspice_known_divider(monkeypatch, tmp_path):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    R.ngspice(str(tmp_path), "divider", DIVIDER.format(extra=""))
    assert (tmp_path / "divider.sp").read_text() == DIVIDER.format(extra="")
    assert "vout = 0.75" in (tmp_path / "divider.log").read_text()


def test_ngspice_failures(monkeypatch, tmp_path):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    # ngspice stops on a missing include
    with pytest.raises(M.MeasureError, match="missing: ngspice failed"):
        R.ngspice(str(tmp_path), "missing", ".include nosuch.inc\n" + DIVIDER.format(extra=""))
    # it carries on past an error in the control section, and exits 0
    with pytest.raises(M.MeasureError, match="alter: ngspice failed"):
        R.ngspice(str(tmp_path), "alter", DIVIDER.format(extra="alter vnosuch dc=1\n"))
    with pytest.raises(OSError):
        R.ngspice(str(tmp_path / "none"), "divider", DIVIDER.format(extra=""))


# ---- Netlist check -------------------------------------------------------------

def leaf_netlist(path, skip=None, extra=""):
    """One MOS in each cell that cr_top's levels place, as signoff's $SIGNOFF_NETLIST would hold them."""
    levels = {}
    for level in R.LEVELS:
        levels.update(R.subckts(os.path.join(ROOT, level)))
    leaves = {R.instance_of(line) for body in levels.values() for line in body if line[0] in "xX"} - set(levels)
    text = ""
    for name in sorted(leaves - {skip}):
        text += f".subckt {name} a b\n+ c\nxm1 a b c c sg13_lv_nmos w=1u l=1u ng=1\n"
        text += extra if name == "cr_decap" else ""
        text += f".ends {name}\n"
    path.write_text(text)
    return leaves


def test_netlist_check(tmp_path):
    leaves = leaf_netlist(tmp_path / "cells.spice")
    assert {"cr_sc_cell", "cr_ldo_core", "cr_decap", "cr_tcmp"} <= leaves
    assert set(R.check_netlist(tmp_path / "cells.spice")) == leaves
    # the bench's own cell alone, as signoff gives a command bench with one cell
    leaf_netlist(tmp_path / "cells.spice", skip="cr_decap")
    with pytest.raises(M.MeasureError, match="does not hold cr_decap"):
        R.check_netlist(tmp_path / "cells.spice")
    # a behavioural source in a cell
    leaf_netlist(tmp_path / "cells.spice", extra="b1 a 0 i=1u\n")
    with pytest.raises(M.MeasureError, match="not transistors"):
        R.check_netlist(tmp_path / "cells.spice")
    with pytest.raises(OSError):
        R.check_netlist(tmp_path / "missing.spice")
