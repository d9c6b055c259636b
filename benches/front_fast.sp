SAVRO front chain, fast range, at the corner's locked VDD with VP held
.param eco=0 vhold=1.6
.include benches/front_chain.spice
.param vl={vlock} tfront=8u
.end
