#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plots.py    The README's load-step plot from a load run
# -----------------------------------------------------------------------------
"""python3 doc/plots.py [RUN_FOLDER [LABEL]]   (default: build/signoff/cumreg.sim.load/spec/load/tt)

The run folder is the one `make main` leaves; the plot goes to doc/load_tt.png and names its run.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as M  # noqa: E402


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/cumreg.sim.load/spec/load/tt"
    label = sys.argv[2] if len(sys.argv) > 2 else run
    w = M.read_wrdata(os.path.join(run, "load.txt"), ["vout", "iload", "imp", "imn"])
    t = w["t"] * 1e6
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    a1.plot(t, w["vout"] * 1e3, lw=0.6, color="C0")
    a1.axhline(550, color="k", lw=0.5, ls=":")
    a1.set_ylabel("VOUT (mV)")
    a1.set_title(f"cumreg load step, tt, 1.2 V, extracted LDO core\n{label}", fontsize=8)
    a2.plot(t, w["iload"] * 1e3, lw=0.8, color="k", label="load")
    a2.plot(t, abs(w["imp"]) * 1e3, lw=0.8, color="C3", label="source MP")
    a2.plot(t, abs(w["imn"]) * 1e3, lw=0.8, color="C2", label="sink MN")
    a2.set_ylabel("current (mA)")
    a2.set_xlabel("time (us)")
    a2.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    out = os.path.join(HERE, "load_tt.png")
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
