#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# psrr_centre.py    Rejection at the VIN estimated to centre VOUT in the dead zone
# -----------------------------------------------------------------------------
import sys

from measure import post
from measure import waveform as M
from measure.runner import check_netlist, environment, ngspice

PSRR_DECK = "benches/psrr.sp"
# The tone starts later than in the psrr bench: in the dead zone VOUT settles through Rout and
# the decap alone, and at ff_hot the converter's first periods leave it moving 0.4 mV between
# the two 0.48 us averages before 1.04 us (note 89). post.psrr checks the start.
T_ON = 1.84e-6


def thevenin_deck(header, netlist, vdd):
    # The converter alone on 2 nF settles in a tenth of the time it takes on the 9 nF of cr_top's
    # decap; its Thevenin source is the same. VOUT starts near the 0.5 mA level (50 ohm assumed).
    start = vdd / 2 - 0.5e-3 * 50
    return f"""* psrr_centre thevenin: cr_conv alone, two load plateaus
.include {header}
.include {netlist}
.include cells/cr_conv.sp
.ic v(xconv.xs0.top)={start:.4f} v(xconv.xs0.bot)=0 v(xconv.xs1.top)={start:.4f} v(xconv.xs1.bot)=0
.ic v(xconv.xs2.top)={start:.4f} v(xconv.xs2.bot)=0 v(xconv.xs3.top)={start:.4f} v(xconv.xs3.bot)=0
.ic v(vout)={start:.4f}

vsup   vin_src  0        {{vdd}}
rvin   vin_src  vin      1
vclk   clk_src  0        pulse(0 {{vdd}} 0 100p 100p 9.9n 20n)
rclk   clk_src  clk      50
vconv  conv_src 0        pwl(0 0 5n 0 5.1n {{vdd}})
rconv  conv_src conv_en  50
ven    en_src   0        {{vdd}}
ren    en_src   en       50
xconv  vin 0 vout clk conv_en en en en en cr_conv
cout   vout     0        2n
vml    vout     vl       0
iload  vl       0        pwl(0 0.5m  1.6u 0.5m  1.601u 1.5m)

.save v(vout) i(vml)
.control
tran 0.2n 3.2u 0 1n
wrdata thevenin.txt v(vout) i(vml)
.endc
.end
"""


def psrr_deck(header, netlist, vin):
    return f"""* psrr_centre psrr: the psrr bench at VIN = {vin:.5f} V
.include {header}
.include {netlist}
.param vdd={vin:.5f}
.include {PSRR_DECK}
.param t_on={T_ON}
.end
"""


def main():
    folder, header, netlist, vdd = environment("psrr_centre")

    try:
        cells = check_netlist(netlist)
        print(f"netlist: {', '.join(cells)} as transistors")

        ngspice(folder, "thevenin", thevenin_deck(header, netlist, vdd))
        voc, rout = post.thevenin(folder)
        vin = post.centre_vin(vdd, voc, rout)
        print(f"voc_v = {voc:.5f}")
        print(f"rout_ohm = {rout:.3f}")
        print(f"vin_centre_v = {vin:.5f}")

        ngspice(folder, "psrr", psrr_deck(header, netlist, vin))
        post.psrr(folder, T_ON)
    except (M.MeasureError, OSError) as e:
        print(f"psrr_centre: {e}")
        sys.exit(1)


if __name__ == "__main__":
    main()
