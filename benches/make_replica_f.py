# Writes benches/replica_f.sp; run from the project root.
steps=[(0.66,0.3,0.1),(0.60,0.3,0.1),(0.55,0.3,0.1),(0.50,0.4,0.1),(0.45,1.0,0.3),
       (0.40,3,0.8),(0.35,11,2.5),(0.30,32,6),(0.25,110,20),(0.20,400,60)]
def tag(v): return f"0p{int(round(v*100)):02d}"
t=0.0; pwl=[]; lines=[]
for i,(v,d,s) in enumerate(steps):
    pwl.append(f"{t*1000+2 if i else 0:g}n {v}")
    t1=t+d
    pwl.append(f"{t1*1000:g}n {v}")
    td=f"{t+s:g}u"
    g=tag(v); h=v/2
    cross = 5 if v>0.32 else 3
    lines.append(f"* {v:.2f} V")
    lines.append(f".meas tran t1_{g} when v(rclk)={h:g} cross=1 td={td}")
    lines.append(f".meas tran t2_{g} when v(rclk)={h:g} cross={cross} td={td}")
    lines.append(f".meas tran q1_{g} find v(q) when v(rclk)={h:g} cross=1 td={td}")
    lines.append(f".meas tran q2_{g} find v(q) when v(rclk)={h:g} cross={cross} td={td}")
    lines.append(f".meas tran f_{g}_mhz param='{(cross-1)//2}e-6/(t2_{g} - t1_{g})'")
    lines.append(f".meas tran i_{g}_ua param='1e-3*(q2_{g} - q1_{g})/(t2_{g} - t1_{g})'")
    lines.append("")
    t=t1
vs=[v for v,_,_ in steps][::-1]  # ascending
def interp(target, name, what):
    # log-linear in f between neighbouring points; below 0.20 V the 0.20-0.25 V slope is extended
    terms=[]
    for a,b in zip(vs[:-1],vs[1:]):
        fa=f"f_{tag(a)}_mhz"; fb=f"f_{tag(b)}_mhz"
        x=f"ln({target}/{fa})/ln({fb}/{fa})"
        if what=="v": val=f"1e3*({a} + {b-a:.2f}*{x})"
        elif what=="i":
            ia=f"i_{tag(a)}_ua"; ib=f"i_{tag(b)}_ua"
            val=f"{ia}*exp({x}*ln({ib}/{ia}))"
        else: val=f"{target}*ln({fb}/{fa})/{b-a:.2f}"
        cond = f"{fb} >= {target}" if a==vs[0] else f"{fa} < {target} && {fb} >= {target}"
        terms.append((cond,val))
    expr=""
    for cond,val in terms:
        expr+=f"\n+ ({cond}) ? {val} :"
    expr+=" -1"
    return f".meas tran {name} param='{expr}'"
out=[]
out.append("* INTERPOLATED")
out.append("* log f is taken as linear in VDD between points, and below 0.20 V the 0.20 to 0.25 V slope")
out.append("* is extended. A figure of -1 means the ring never reached that frequency.")
out.append(interp(16,"v16_mv","v"))
out.append(interp(4,"v4_mv","v"))
out.append(interp(19.8,"v19p8_mv","v"))
out.append(interp(16,"i16_ua","i"))
out.append(interp(16,"dfdv16_mhz_per_v","d"))
out.append(interp(4,"dfdv4_mhz_per_v","d"))
deck=f"""SAVRO replica: ring frequency and current against VDD
* written by benches/make_replica_f.py
.options method=gear reltol=1e-4

* SUPPLY
* VDD falls in steps from 0.66 V (VEX/5 at 3.3 V). Fq copies the supply current into Cq, so v(q)
* in volts is the charge drawn in nC, read at the same rclk edges as the period.
Vsup vsup 0 PWL({' '.join(pwl)})
Rsup vsup vdd 1
Fq 0 q Vsup -1
Cq q 0 1n
Rq q 0 1e12
.ic v(q)=0

* ENABLE
Ven en_src 0 PWL(0 0.7 20n 0.7 21n 0)
Ren en_src en_g 1k
XMen en_l en_g 0 0 sg13_lv_nmos w=1u l=0.13u
Rpu vdd en_l 100k

* REPLICA AND SHIFTER INPUT LOAD
Xreplica vdd 0 en_l rclk rclkb replica
XGrclk 0 rclk 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
XGrclkb 0 rclkb 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
Cwrclk rclk 0 10f
Cwrclkb rclkb 0 10f

.save v(rclk) v(q)
.tran 20n {t:g}u

* FREQUENCY AND CURRENT AT EACH STEP
""" + "\n".join(lines) + "\n" + "\n".join(out) + """

.control
set num_threads=1
.endc
.end
"""
open('benches/replica_f.sp','w').write(deck)
