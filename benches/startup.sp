Amalock start-up bench
.include $ROOT/spice/amalock.spice
.include $ROOT/spice/band_table.spice

* Supply and band code
vdd vdd 0 {vdd}
xcode vdd band0 band1 band2 amalock_band_code

* Quiet clock: both inputs at the common mode through 50 ohms each
vck ck_source 0 {vdd-0.3}
rckp ck_source ckp 50
rckn ck_source ckn 50

* Wake from power-down: EN rises at 2 ns, a 100 ps CMOS edge through 1 kohm
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_source en 1k
xwake vdd 0 ckp ckn en band0 band1 band2 ph0_wake ph1_wake ph2_wake ph3_wake ph4_wake ph5_wake ph6_wake ph7_wake amalock
xload0_wake ph0_wake 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload1_wake ph1_wake 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload2_wake ph2_wake 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload3_wake ph3_wake 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload4_wake ph4_wake 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload5_wake ph5_wake 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload6_wake ph6_wake 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload7_wake ph7_wake 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1

* Latch states: EN held high, the ring preset to even-low or even-high at the operating point
ren_on vdd en_on 1k
xlow vdd 0 ckp ckn en_on band0 band1 band2 ph0_low ph1_low ph2_low ph3_low ph4_low ph5_low ph6_low ph7_low amalock
xload0_low ph0_low 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload1_low ph1_low 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload2_low ph2_low 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload3_low ph3_low 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload4_low ph4_low 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload5_low ph5_low 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload6_low ph6_low 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload7_low ph7_low 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xhigh vdd 0 ckp ckn en_on band0 band1 band2 ph0_high ph1_high ph2_high ph3_high ph4_high ph5_high ph6_high ph7_high amalock
xload0_high ph0_high 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload1_high ph1_high 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload2_high ph2_high 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload3_high ph3_high 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload4_high ph4_high 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload5_high ph5_high 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload6_high ph6_high 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload7_high ph7_high 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
.ic v(xlow.r0)=0 v(xlow.r1)={vdd} v(xlow.r2)=0 v(xlow.r3)={vdd} v(xlow.r4)=0 v(xlow.r5)={vdd} v(xlow.r6)=0 v(xlow.r7)={vdd}
.ic v(xhigh.r0)={vdd} v(xhigh.r1)=0 v(xhigh.r2)={vdd} v(xhigh.r3)=0 v(xhigh.r4)={vdd} v(xhigh.r5)=0 v(xhigh.r6)={vdd} v(xhigh.r7)=0

.tran 2p 25n 0 10p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let en = v(en)
let ph0 = v(ph0_wake)
let drv0 = v(xwake.xcore.a0)
let drv1 = v(xwake.xcore.a2)
let drv2 = v(xwake.xcore.a4)
let drv3 = v(xwake.xcore.a6)
wrdata startup.txt en ph0 drv0 drv1 drv2 drv3

* Ring release: EN at half supply to the ring bias at 90% of its final value
meas tran en_half when v(en)='vdd/2' rise=1
meas tran bias_final find v(xwake.nbias_ring) at=24n
meas tran bias_up when v(xwake.nbias_ring)='0.9*bias_final' rise=1
let release_delay = bias_up - en_half
echo "$&release_delay" > release.txt
let ph0 = v(ph0_low)
let drv0 = v(xlow.xcore.a0)
let drv1 = v(xlow.xcore.a2)
let drv2 = v(xlow.xcore.a4)
let drv3 = v(xlow.xcore.a6)
wrdata latch_low.txt ph0 drv0 drv1 drv2 drv3
let ph0 = v(ph0_high)
let drv0 = v(xhigh.xcore.a0)
let drv1 = v(xhigh.xcore.a2)
let drv2 = v(xhigh.xcore.a4)
let drv3 = v(xhigh.xcore.a6)
wrdata latch_high.txt ph0 drv0 drv1 drv2 drv3
.endc
.end
