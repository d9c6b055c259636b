Converter output at 10 MHz, 200 uA load
.param iload=200u
.param fclk=10e6

.include benches/domain.spice

Vvex vex 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0 2n 2n {0.5/fclk-2n} {1/fclk})
Rclk clks vclk 1k
Ven ens 0 pulse(0 {vdd} 1u 5n 5n 1 2)
Ren ens en_i 10k

Xdrv vex 0 vclk en_i g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 drv
Xconv vex vdd 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 conv
Xdecap vdd 0 decap2n
Bload vdd 0 I={iload}*min(max(v(vdd)/0.1,0),1)

.ic v(vdd)=0
.options method=gear reltol=1e-4
.save v(vdd) i(Vvex)
.tran 1n 8u

.meas tran vout avg v(vdd) from=6u to=8u
.meas tran ivex avg i(Vvex) from=6u to=8u
.meas tran vout_mv param='vout*1e3'
.meas tran ivex_ua param='-ivex*1e6'
.end
