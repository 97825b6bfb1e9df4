*-------------------------------------------------------------------------------
* normal_ic.inc    Settled normal-mode levels of cr_top per corner
*-------------------------------------------------------------------------------
* Normal mode: converter running, every enable on, the domain's 20 uA and no other load.
* Each level is the average over the last 0.32 us of an 8 us run from a typed 0.55 V
* (extracted LDO core). The sink carries 0.92 mA at tt and 1.90 mA at ff_hot, and the source
* 0.18 mA at ss_cold, where the converter pumps back into VIN.
*
* The corner is told by its input alone (ss_cold 1.08 V, tt 1.2 V, ff_hot 1.32 V). Any other
* input takes the nearest corner's levels, and the post scripts refuse a normal mode that
* still moves when SRC starts. The including deck types these levels on its own hierarchy.
* The flying capacitors start parked across VOUT, as the counter's reset leaves them, so
* each top plate is typed at nm_vout; they reach about VIN/2 within one converter period.
* The compensation node needs no .ic: R_z holds it at VSS in the operating point, as in
* the settled loop. ngspice drops an .ic on a node that does not exist without a message.
* EA, GP and GN are nets of cr_ldo_core itself, so their names hold in the extracted
* netlist and in the schematic alike.

*---- Levels: ss_cold, tt, ff_hot in turn --------------------------------------
.param nm_vout = {vdd < 1.14 ? 0.54917 : vdd < 1.26 ? 0.55113 : 0.55237}  ; VOUT, FB
.param nm_ea   = {vdd < 1.14 ? 0.53964 : vdd < 1.26 ? 0.39238 : 0.34887}  ; OTA output
.param nm_gp   = {vdd < 1.14 ? 0.50249 : vdd < 1.26 ? 1.17392 : 1.29371}  ; source gate
.param nm_gn   = {vdd < 1.14 ? 0.03858 : vdd < 1.26 ? 0.52096 : 0.49653}  ; sink gate
