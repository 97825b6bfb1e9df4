*-------------------------------------------------------------------------------
* process.inc    The process of the corner a deck runs at
*-------------------------------------------------------------------------------
* No corner name reaches a deck, and ngspice knows no temper in a .param, so the process is
* read from the kit: its MOS corner sections set the oxide factor sg13g2_lv_nmos_toxo to
* 1.04 (ss), 1.00 (tt) and 0.96 (ff). Each process runs at one temperature only (ss_cold
* -20 C, ff_hot 85 C). If the kit renames the factor, a deck stops with an undefined parameter.
.param proc_ss = {sg13g2_lv_nmos_toxo > 1.02 ? 1 : 0}
.param proc_ff = {sg13g2_lv_nmos_toxo < 0.98 ? 1 : 0}
