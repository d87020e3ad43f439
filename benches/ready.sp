Amalock READY bench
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

* Enable, a 100 ps CMOS edge through 1 kohm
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

* System clock at 100 MHz, first rising edge sys_phase after EN, and reset released before EN
vclk clk_sys 0 pulse(0 {vdd} {5.05n+sys_phase-25p} 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* Sequencer in Icarus Verilog. The bridges and the register take sky130_fd_sc_hd delays at tt
* (buf_1 input, dfrtp_1 clock to Q and output slew at light load) in place of XSPICE's 1 ns.
.model ready_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=60p fall_delay=60p)
.model ready_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model ready_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ready_cosim.vvp"] delay=0.3n
abridge_in [clk_sys rst_n en] [clk_sys_d rst_n_d en_d] ready_in
asequencer [clk_sys_d rst_n_d en_d] [ready_d] ready_logic
abridge_out [ready_d] [ready] ready_out

* Load READY with about 10 fF of logic input. Left bare, the bridge's node stops the transient
* with a timestep too small at the next clock edge after READY rises.
xload_ready ready 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1

.tran 2p 70n 0 5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata ready.txt v(ckp) v(ckn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(en) v(ready)
.endc
.end
