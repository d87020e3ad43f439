Amalock ring-alone band sweep
.include $ROOT/build/netlist/amalock_bias.spice
.include $ROOT/build/netlist/amalock_ring.spice
.include $ROOT/build/netlist/amalock_bandcap.spice
.include $ROOT/build/netlist/amalock_outbuf.spice
.include $ROOT/spice/wires_core.spice
.include $ROOT/spice/wires_top.spice

* Band code bits
.param band_b0 = {band_code - 2*floor(band_code/2)}
.param band_b1 = {floor(band_code/2) - 2*floor(band_code/4)}
.param band_b2 = {floor(band_code/4)}

* Supplies, the ring on its own source
vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vband0 band0 0 {band_b0*vdd}
vband1 band1 0 {band_b1*vdd}
vband2 band2 0 {band_b2*vdd}

* Enable rises at 1 ns, a 100 ps CMOS edge through 1 kohm
ven en_source 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_source en 1k

xbias vdd 0 en en_b en_late en_late_b nbias pbias_ring nbias_ring pbias_inj nbias_inj amalock_bias

* Ring with its injection stacks held off
xring vdd_ring 0 r0 r1 r2 r3 r4 r5 r6 r7 0 0 0 0 en en_b pbias_ring nbias_ring vdd_ring 0 fire amalock_ring

* Band capacitors
xband0 0 r0 band0 band1 band2 plate0 amalock_bandcap
xband1 0 r1 band0 band1 band2 plate1 amalock_bandcap
xband2 0 r2 band0 band1 band2 plate2 amalock_bandcap
xband3 0 r3 band0 band1 band2 plate3 amalock_bandcap
xband4 0 r4 band0 band1 band2 plate4 amalock_bandcap
xband5 0 r5 band0 band1 band2 plate5 amalock_bandcap
xband6 0 r6 band0 band1 band2 plate6 amalock_bandcap
xband7 0 r7 band0 band1 band2 plate7 amalock_bandcap

* Output buffers
xout0 vdd 0 r0 ph0 amalock_outbuf
xout1 vdd 0 r1 ph1 amalock_outbuf
xout2 vdd 0 r2 ph2 amalock_outbuf
xout3 vdd 0 r3 ph3 amalock_outbuf
xout4 vdd 0 r4 ph4 amalock_outbuf
xout5 vdd 0 r5 ph5 amalock_outbuf
xout6 vdd 0 r6 ph6 amalock_outbuf
xout7 vdd 0 r7 ph7 amalock_outbuf

* Estimated wiring as in the top level. The filter and injection nets are absent
* here, so their capacitors are tied to ground.
xwires_core 0 r0 r1 r2 r3 r4 r5 r6 r7 0 0 0 0 amalock_wires_core
xwires_top 0 0 0 0 0 0 0 r0 r1 r2 r3 r4 r5 r6 r7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ amalock_wires_top

* Sampler inputs, 20 fF each
xload0 ph0 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload2 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload3 ph3 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload4 ph4 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload5 ph5 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload6 ph6 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload7 ph7 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1

.tran 2p 30n 0 5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ph0) i(vring)
run
let iring = -i(vring)
wrdata band.txt v(ph0) iring
.endc
.end
