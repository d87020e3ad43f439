Amalock model block run: extracted core with its bias, band code and output buffers
.include $ROOT/spice/wires_top.spice
.include $ROOT/spice/band_table.spice

* Supply and band code
vdd vdd 0 {vdd}
xcode vdd band0 band1 band2 amalock_band_code

* Enable rises at 1 ns, a 100 ps CMOS edge through 1 kohm
ven en_source 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_source en 1k
xbias vdd 0 en en_b en_late en_late_b nbias pbias_ring nbias_ring pbias_inj_bias nbias_inj_bias amalock_bias

* Injection bias from the bias cell, held off until step_time so that the lock
* transient starts from a free-running ring with the bias already settled
binj_p pbias_inj 0 v = v(vdd) + (v(pbias_inj_bias) - v(vdd)) * {inject} * min(1, max(0, (time - {step_time}) / 100p))
binj_n nbias_inj 0 v = v(nbias_inj_bias) * {inject} * min(1, max(0, (time - {step_time}) / 100p))

* Filter outputs replayed from the front-end run, one period repeated from the
* input's rising zero crossing at 0, or held at their mean when free-running. They
* start at input_start, because the injection gates alone couple enough to lock a
* ring that runs within 1% of the input.
vq0 q0_wave 0 {q0_wave}
vq90 q90_wave 0 {q90_wave}
vq180 q180_wave 0 {q180_wave}
vq270 q270_wave 0 {q270_wave}
bq0 q0_source 0 v = {q0_mean} + (v(q0_wave) - {q0_mean}) * min(1, max(0, (time - {input_start}) / 100p))
bq90 q90_source 0 v = {q90_mean} + (v(q90_wave) - {q90_mean}) * min(1, max(0, (time - {input_start}) / 100p))
bq180 q180_source 0 v = {q180_mean} + (v(q180_wave) - {q180_mean}) * min(1, max(0, (time - {input_start}) / 100p))
bq270 q270_source 0 v = {q270_mean} + (v(q270_wave) - {q270_mean}) * min(1, max(0, (time - {input_start}) / 100p))
rq0 q0_source q0 100
rq90 q90_source q90 100
rq180 q180_source q180 100
rq270 q270_source q270 100

xcore vdd 0 q0 q90 q180 q270 en en_b en_late en_late_b pbias_ring nbias_ring pbias_inj nbias_inj
+ band0 band1 band2 r0 r1 r2 r3 r4 r5 r6 r7 amalock_core

* Output buffers with 20 fF sampler inputs
xout0 vdd 0 r0 ph0 amalock_outbuf
xout1 vdd 0 r1 ph1 amalock_outbuf
xout2 vdd 0 r2 ph2 amalock_outbuf
xout3 vdd 0 r3 ph3 amalock_outbuf
xout4 vdd 0 r4 ph4 amalock_outbuf
xout5 vdd 0 r5 ph5 amalock_outbuf
xout6 vdd 0 r6 ph6 amalock_outbuf
xout7 vdd 0 r7 ph7 amalock_outbuf
xload0 ph0 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload2 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload3 ph3 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload4 ph4 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload5 ph5 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload6 ph6 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload7 ph7 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1

* Wiring between blocks, the buffer nets grounded
xwires 0 0 0 q0 q90 q180 q270 r0 r1 r2 r3 r4 r5 r6 r7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 amalock_wires_top

.tran 2p {stop} 0 5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(en) v(nbias_inj_bias) v(xcode.code) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xcore.inj0) v(xcore.inj2) v(xcore.inj4) v(xcore.inj6)
run
let code = v(xcode.code)
wrdata core.txt v(en) v(nbias_inj_bias) code v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xcore.inj0) v(xcore.inj2) v(xcore.inj4) v(xcore.inj6)
.endc
.end
