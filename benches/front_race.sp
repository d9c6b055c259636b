SAVRO front chain, fast range, with VDD held above lock as a racing converter leaves it
* VP is held low, where a racing loop has left it, so the output mirrors keep their headroom at slow.
.param eco=0 vhold=1.0 vl=0.58 tfront=5u
.include benches/front_chain.spice
.end
