* Logic domain's decoupling on VDD: 2 nF of kit cap_cmim, four plates of 577 um square
.subckt decap2n vdd vss
XC1 vdd vss cap_cmim w=577u l=577u
XC2 vdd vss cap_cmim w=577u l=577u
XC3 vdd vss cap_cmim w=577u l=577u
XC4 vdd vss cap_cmim w=577u l=577u
.ends decap2n
