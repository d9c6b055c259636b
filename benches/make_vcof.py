# The whole curve comes from the model bench's VCO sweep. Here only the top rate and the lowest rate timed
# at every corner are kept, with the edges at both, to spare CPU.
steps = [("0", "0", 2, 1.5), ("0p3", "0.3", 2, 1.5), ("1p8", "1.8", 8, 6)]
count = {"0": 10, "0p3": 10, "1p8": 3}
L = []
a = L.append
a("VCO frequency and current against vp")
a("* written by benches/make_vcof.py")
a("")
a("Vvex vex 0 {vdd}")
a("Vdrv vexd 0 {vdd}")
a("Ven ens 0 pulse(0 {vdd} 0.5u 20n 20n 1 2)")
a("Ren ens en_i 10k")
a("")
a("* The ring starts parked, with en_i low and vp at the stop end")
t = 1.0
pts = [(0.0, "vdd"), (t - 0.1, "vdd")]
edges = []
for lab, expr, dur, win in steps:
    pts.append((t, expr)); t += dur; pts.append((t - 0.1, expr))
    edges.append((lab, expr, t - win, t))
pwl = " ".join(f"{tt:.1f}u {{{e}}}" for tt, e in pts)
a(f"Vvp vps 0 pwl({pwl})")
a("Rvp vps vp 100k")
a("")
a("* The vco and drv currents are measured on Vvex and Vdrv")
a("Xvco vex 0 vp en_i vclk vco")
a("Xdrv vexd 0 vclk en_i g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 drv")
a("")
a("* drv drives the converter, which feeds the 2 nF domain and a 100 uA load")
a(".include benches/domain.spice")
a("Vconv vexc 0 {vdd}")
a("Xconv vexc vdd 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 conv")
a("Xdecap vdd 0 decap2n")
a("Bload vdd 0 I=100u*min(max(v(vdd)/0.1,0),1)")
a(".ic v(vdd)=0")
a("")
a(".options method=gear reltol=1e-4")
a(".save v(vclk) v(vp) i(Vvex) i(Vdrv)")
a(f".tran 2n {t:.1f}u")
a("")
for lab, expr, t0, t1 in edges:
    if lab in count:
        a(f".meas tran p_{lab} trig v(vclk) val='vdd/2' td={t0:.1f}u rise=1 targ v(vclk) val='vdd/2' td={t0:.1f}u rise={count[lab]+1}")
    else:
        a(f".meas tran hi_{lab} max v(vclk) from={t0:.1f}u to={t1:.1f}u")
        a(f".meas tran lo_{lab} min v(vclk) from={t0:.1f}u to={t1:.1f}u")
    a(f".meas tran iv_{lab} avg i(Vvex) from={t0:.1f}u to={t1:.1f}u")
    a(f".meas tran id_{lab} avg i(Vdrv) from={t0:.1f}u to={t1:.1f}u")
a("")
# vclk edges (10 to 90 %) at the highest and lowest measured rate. When the window opens inside an
# edge, the end crossing is taken from the following edge.
edge_windows = {"0": "hi", "1p8": "lo"}
for lab, expr, t0, t1 in edges:
    if lab not in edge_windows:
        continue
    tag = edge_windows[lab]
    for sense, a_lvl, b_lvl in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        a(f".meas tran {sense}a_{tag} when v(vclk)='{a_lvl}*vdd' {sense}=1 td={t0:.1f}u")
        a(f".meas tran {sense}b_{tag} when v(vclk)='{b_lvl}*vdd' {sense}=1 td={t0:.1f}u")
        a(f".meas tran {sense}c_{tag} when v(vclk)='{b_lvl}*vdd' {sense}=2 td={t0:.1f}u")
a("")
for lab, expr, t0, t1 in edges:
    name = "fmax_mhz" if lab == "0p3" else f"f_vp{lab}_mhz"
    if lab in count:
        a(f".meas tran {name} param='{count[lab]}/p_{lab}*1e-6'")
    else:
        a(f".meas tran vclk_pp_vp{lab}_mv param='(hi_{lab}-lo_{lab})*1e3'")
for tag in ("hi", "lo"):
    for sense in ("rise", "fall"):
        a(f".meas tran vclk_{sense}_{tag}_ns param='(({sense}b_{tag}>{sense}a_{tag} ? {sense}b_{tag} : {sense}c_{tag})"
          f"-{sense}a_{tag})*1e9'")
for lab, expr, t0, t1 in edges:
    a(f".meas tran ivex_vp{lab}_ua param='-(iv_{lab}+id_{lab})*1e6'")
for lab, expr, t0, t1 in edges:
    a(f".meas tran ivco_vp{lab}_ua param='-iv_{lab}*1e6'")
a(".end")
open("benches/vcof.sp", "w").write("\n".join(L) + "\n")
