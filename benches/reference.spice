* Copies of the comparator's reference devices, measured before EN rises
* tests/test_reference.py keeps their sizes equal to blocks/comp.spice
Vrref rref 0 1.2
XRref1 rref rref1 0 rppd w=0.5u l=245u b=0
XRref2 rref1 rref2 0 rppd w=0.5u l=245u b=0
XRref3 rref2 rref3 0 rppd w=0.5u l=245u b=0
XRref4 rref3 rref4 0 rppd w=0.5u l=245u b=0
XRref5 rref4 rref5 0 rppd w=0.5u l=245u b=0
XRref6 rref5 rref6 0 rppd w=0.5u l=245u b=0
XRref7 rref6 rref7 0 rppd w=0.5u l=245u b=0
XRref8 rref7 rref8 0 rppd w=0.5u l=245u b=0
XRref9 rref8 rref9 0 rppd w=0.5u l=245u b=0
XRref10 rref9 rref_end 0 rppd w=0.5u l=245u b=0
Vrrefm rref_end 0 0
Vcref cref 0 pwl(0 0 0.2u 0 0.8u 1)
XCref cref 0 cap_cmim w=5.77u l=5.77u
