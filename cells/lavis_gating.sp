* ============================================================================
* lavis_gating.sp  Power-down and stress gating of the switch enable
* ============================================================================

* en_sw = en and trig_b and not pd. pd reaches en_sw through one gate and
* trig_b through two, both static. Every device drives a few fF of the
* switch input, so minimum widths keep the leakage low.

.subckt lavis_gating vdd vss pd trig_b en en_sw

* ----------------------------------------------------------------------------
* en_n = not (en and trig_b)
* ----------------------------------------------------------------------------

XMap1  en_n  en     vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMap2  en_n  trig_b vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMan1  en_n  en     mid_a  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ series pair, doubled to match the pull-up
XMan2  mid_a trig_b vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* en_sw = not (en_n or pd)
* ----------------------------------------------------------------------------

XMop1  mid_o pd     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1   $ series pair, doubled
XMop2  en_sw en_n   mid_o  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMon1  en_sw pd     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ pd pulls en_sw low directly
XMon2  en_sw en_n   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

.ends lavis_gating
