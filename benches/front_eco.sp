SAVRO front chain, economy, at the corner's locked VDD with VP held
.param eco=1 vhold=1.6
.include benches/front_chain.spice
.param vl={vlock} tfront=8u
.end
