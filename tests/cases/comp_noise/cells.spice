.subckt comp vex vss phi1 phi2 en_i enb_i eco_i ecob_i vp
XR1 vt nr vss rppd w=0.5u l=245u b=0
XRZ1 vp z vss rppd w=0.5u l=196u b=0
.ends comp
