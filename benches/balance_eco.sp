Comparator alone in economy, balance frequency against 1/(R*4C) of in-deck reference copies
.param eco=1
.include benches/balance_comp.spice
.end
