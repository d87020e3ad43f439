Amalock phase bench
.include $ROOT/spice/amalock.spice
.include $ROOT/spice/band_table.spice

* Supply and band code
vdd vdd 0 {vdd}
xcode vdd band0 band1 band2 amalock_band_code

* Clock from a 100-ohm differential source, common mode VDD - 0.3 V
vckp ckp_source 0 sin({vdd-0.3} 0.2 1e9 0 0 0)
vckn ckn_source 0 sin({vdd-0.3} 0.2 1e9 0 0 180)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* Enable rises at 5 ns from the power-down state, a 100 ps CMOS edge through 1 kohm
ven en_source 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_source en 1k


xdut vdd 0 ckp ckn en band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 amalock


* Sampler inputs, 20 fF each
xload0 ph0 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload2 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload3 ph3 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload4 ph4 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload5 ph5 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload6 ph6 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload7 ph7 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1

.tran 2p 80n 0 5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let idd = -i(vdd)

let inj0 = v(xdut.xcore.inj0)
let inj2 = v(xdut.xcore.inj2)
let inj4 = v(xdut.xcore.inj4)
let inj6 = v(xdut.xcore.inj6)
let fire = v(xdut.xcore.fire)

* Plate of bit 0's band unit on R0, off at even codes
let plate = v(xdut.xcore.plate0)
wrdata phase.txt v(ckp) v(ckn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) idd plate inj0 inj2 inj4 inj6 fire
.endc
.end
