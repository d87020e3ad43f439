Amalock model block run: input buffer, filter and the four drivers into their injection gates
.include $ROOT/spice/wires_top.spice

* Supply and bias, EN rising at 1 ns
vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_source en 1k
xbias vdd 0 en en_b en_late en_late_b nbias pbias_ring nbias_ring pbias_inj nbias_inj amalock_bias

* Clock from a 100-ohm differential source, common mode VDD - 0.3 V
vckp ckp_source 0 sin({vdd-0.3} 0.2 {fin} 0 0 0)
vckn ckn_source 0 sin({vdd-0.3} 0.2 {fin} 0 0 180)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

xinbuf vdd 0 ckp ckn nbias bp bn amalock_inbuf
xppf 0 bp bn q0 q90 q180 q270 amalock_ppf

* Drivers, each into the injection gates of one ring stage
xdrv0 vdd 0 q180 inj0 en en_b en_late en_late_b a0 amalock_injdrv
xdrv2 vdd 0 q270 inj2 en en_b en_late en_late_b a2 amalock_injdrv
xdrv4 vdd 0 q0 inj4 en en_b en_late en_late_b a4 amalock_injdrv
xdrv6 vdd 0 q90 inj6 en en_b en_late en_late_b a6 amalock_injdrv
xgate0p vdd inj0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5.4 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xgate0n 0 inj0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate2p vdd inj2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5.4 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xgate2n 0 inj2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate4p vdd inj4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5.4 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xgate4n 0 inj4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate6p vdd inj6 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5.4 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xgate6n 0 inj6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Extracted wiring of the drivers' nets

* Wiring between blocks; the ring and output nets are grounded here
xwires 0 bp bn q0 q90 q180 q270 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 amalock_wires_top

.tran 1p 40n 0 2p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ckp) v(ckn) v(q0) v(q90) v(q180) v(q270) v(inj0) v(inj2) v(inj4) v(inj6)
run
wrdata front.txt v(ckp) v(ckn) v(q0) v(q90) v(q180) v(q270) v(inj0) v(inj2) v(inj4) v(inj6)
.endc
.end
