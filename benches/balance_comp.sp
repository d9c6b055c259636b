Comparator alone, balance frequency against 1/(R*C) of in-deck reference copies
.param eco=0
.include benches/balance_comp.spice
.end
