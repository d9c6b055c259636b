# VP climbs from about 1 MHz past the VCO's stop and comes back on the same steps. At the far end, with
# the bleed at its full current, en_i is toggled. Steps are given as VEX - VP, since the VCO's rate follows that at every corner.
# Each step lasts long enough for the settle time and at least two VCO periods at typical.
STEPS = [(1.25, 6), (1.15, 6), (1.05, 6), (1.0, 8), (0.95, 10), (0.9, 14), (0.85, 20), (0.8, 30),
         (0.75, 30), (0.7, 25), (0.65, 10), (0.6, 6), (0.5, 6), (0.4, 6)]
START = 1.0     # en_i rises here
EDGE = 0.02     # edges of the VP steps and of en_i
HOLD = 6.0      # the far step before en_i falls
OFF = 20.0      # en_i low; after it falls the long chain's channel charge leaves for several us
RESTART = 15.0  # the far step again after en_i rises, while the reference settles
SWEEP = STEPS[:-1] + [(STEPS[-1][0], HOLD + OFF + RESTART)] + STEPS[-2::-1]

lines = []
add = lines.append
add("Light-load bleed against VP, with the VCO on the same VP")
add("* written by benches/make_bleed_vp.py")
add("")

t = START
points = [(0.0, SWEEP[0][0])]
for gate, length in SWEEP:
    points.append((t, gate))
    t += length
    points.append((t - EDGE, gate))
    if len(points) == 2 * len(STEPS) + 1:
        off_start = t - RESTART - OFF
points.append((t, SWEEP[-1][0]))
stop = t
pwl = " ".join(f"{time:.2f}u {{vdd-{gate}}}" for time, gate in points)

on_start = off_start + OFF
add("* EN AND VP")
add(f"Ven ens 0 pwl(0 0 {START:.2f}u 0 {START + EDGE:.2f}u {{vdd}} {off_start:.2f}u {{vdd}} "
    f"{off_start + EDGE:.2f}u 0 {on_start:.2f}u 0 {on_start + EDGE:.2f}u {{vdd}})")
add("Ren ens en_i 10k")
add(f"Vvp vps 0 pwl({pwl})")
add("Rvp vps vp 100k  ; the comparator's output impedance")
add("")
add("* VCO WITH ITS DRV INPUT")
add("Vvco vexv 0 {vdd}")
add("Xvco vexv 0 vp en_i vclk vco")
add("Vdrv vexd 0 {vdd}")
add("XMPl in vclk vexd vexd sg13_hv_pmos w=0.6u l=0.45u ng=1")
add("XMNl in vclk 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1")
add("Cwvclk vclk 0 20f")
add("Cin in 0 2f")
add("")
add("* THREE BLEEDS, VDD HELD AT 0.2, 0.35 AND 0.5 V")
for name, level in [("a", 0.2), ("b", 0.35), ("c", 0.5)]:
    add(f"Vvex{name} vex{name} 0 {{vdd}}")
    add(f"Vdd{name} hold{name} 0 {level}")
    add(f"Rdd{name} hold{name} vdd{name} 10")
    add(f"Cdd{name} vdd{name} 0 10p  ; a share of the domain's decoupling")
    add(f"X{name} vex{name} vdd{name} 0 vp en_i bleed")
add("")
add(".options method=gear reltol=1e-4")
add(".save v(vclk) v(vp) v(vps) v(en_i) i(vvexa) i(vvexb) i(vvexc) i(vdda) i(vddb) i(vddc) i(vvco)")
add(f".tran 1n {stop:.2f}u 0 10n")
add(".control")
add("set num_threads=1")
add("set wr_singlescale")
add("set wr_vecnames")
add("run")
add("rusage time")
add("wrdata bleed_vp.txt v(vclk) v(vp) v(vps) v(en_i) i(vvexa) i(vvexb) i(vvexc) i(vdda) i(vddb) i(vddc) i(vvco)")
add(".endc")
add(".end")

with open("benches/bleed_vp.sp", "w") as deck:
    deck.write("\n".join(lines) + "\n")
