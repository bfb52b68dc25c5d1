* hogback_vco: top cell, wiring only
.subckt hogback_vco vdd vss en vtune_p vtune_n trim0 trim1 trim2 trim3 clk_p clk_n
xref vdd vss en trim0 trim1 trim2 trim3 vbn vbc vbl vbt vbl vg vg hogback_ref
xcore vdd vss en vbn vbc vbl xa xb outp outn hogback_core
xtune vdd vss vtune_p vtune_n vbt xa xb hogback_tune
xbuf vdd vss en vbn outp outn clk_p clk_n hogback_buf
.ends hogback_vco
