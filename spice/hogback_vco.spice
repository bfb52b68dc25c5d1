* hogback_vco: top cell, wiring only
.subckt hogback_vco vdd vss en vtune_p vtune_n trim0 trim1 trim2 trim3 clk_p clk_n
xref vdd vss en trim0 trim1 trim2 trim3 vbn vbc vbl vbt vbl vg vg hogback_ref
xcore vdd vss en vbn vbc vbl xa xb outp outn hogback_core
xtune vdd vss vtune_p vtune_n vbt xa xb hogback_tune
xbuf vdd vss en vbn outp outn clk_p clk_n hogback_buf

* estimated wire loads between blocks, about 0.1 fF per um of metal2 with its neighbours
* Floorplan: the core (83.5 x 95.3 um) brings its pins out at its top edge, the tuning stage
* sits above xa and xb, the buffer above outp and outn, and the reference beside the core.
cw_xa xa vss 3.5f
cw_xb xb vss 3.5f
cw_outp outp vss 3f
cw_outn outn vss 3f
* reference to the core and the buffer
cw_vbn vbn vss 13f
cw_vbc vbc vss 5f
cw_vbl vbl vss 5f
* reference to the tuning stage
cw_vbt vbt vss 7f
* amplifier outputs tied to their lines beside the reference
cw_vg vg vss 1f
cw_en en vss 15f
.ends hogback_vco
