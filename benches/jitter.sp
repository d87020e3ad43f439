Amalock period jitter estimate
.include $ROOT/spice/amalock.spice
.include $ROOT/spice/band_table.spice

* Supply and band code
vdd vdd 0 {vdd}
ven_hold en_hold 0 {vdd}
vband0 band0 0 {band_b0*vdd}
vband1 band1 0 {band_b1*vdd}
vband2 band2 0 {band_b2*vdd}

* Full chain for the edge rates, clock from a 100-ohm differential source
vckp ckp_source 0 sin({vdd-0.3} 0.2 1e9 0 0 0)
vckn ckn_source 0 sin({vdd-0.3} 0.2 1e9 0 0 180)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
ven en_source 0 pwl(0 0 0.2n 0 0.3n {vdd})
ren en_source en 1k
xdut vdd 0 ckp ckn en band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 amalock
xload0 ph0 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload2 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload3 ph3 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload4 ph4 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload5 ph5 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload6 ph6 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload7 ph7 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1

* Injected ring node R0 with every other ring node and INJ held
* The held nodes are AC ground, so only the devices on R0 feed its noise.
vhold_even hold_even 0 dc {vdd/2} ac 1
xbias_even vdd 0 en_hold en_b_even en_late_even en_late_b_even nbias_even
+ pbias_ring_even nbias_ring_even pbias_inj_even nbias_inj_even amalock_bias
xring_even vdd 0 even hold_even hold_even hold_even hold_even hold_even hold_even hold_even
+ hold_even hold_even hold_even hold_even en_hold en_b_even
+ pbias_ring_even nbias_ring_even pbias_inj_even nbias_inj_even amalock_ring
xband_even 0 even band0 band1 band2 amalock_bandcap
xout_even vdd 0 even out_even amalock_outbuf
xsampler_even out_even 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xwires_core_even 0 even hold_even hold_even hold_even hold_even hold_even hold_even hold_even
+ hold_even hold_even hold_even hold_even amalock_wires_core
xwires_top_even 0 hold_even hold_even hold_even hold_even hold_even hold_even
+ even hold_even hold_even hold_even hold_even hold_even hold_even hold_even
+ out_even hold_even hold_even hold_even hold_even hold_even hold_even hold_even amalock_wires_top

* Uninjected ring node R1, the same way
vhold_odd hold_odd 0 dc {vdd/2} ac 1
xbias_odd vdd 0 en_hold en_b_odd en_late_odd en_late_b_odd nbias_odd
+ pbias_ring_odd nbias_ring_odd pbias_inj_odd nbias_inj_odd amalock_bias
xring_odd vdd 0 hold_odd odd hold_odd hold_odd hold_odd hold_odd hold_odd hold_odd
+ hold_odd hold_odd hold_odd hold_odd en_hold en_b_odd
+ pbias_ring_odd nbias_ring_odd pbias_inj_odd nbias_inj_odd amalock_ring
xband_odd 0 odd band0 band1 band2 amalock_bandcap
xout_odd vdd 0 odd out_odd amalock_outbuf
xsampler_odd out_odd 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xwires_core_odd 0 hold_odd odd hold_odd hold_odd hold_odd hold_odd hold_odd hold_odd
+ hold_odd hold_odd hold_odd hold_odd amalock_wires_core
xwires_top_odd 0 hold_odd hold_odd hold_odd hold_odd hold_odd hold_odd
+ hold_odd odd hold_odd hold_odd hold_odd hold_odd hold_odd hold_odd
+ hold_odd out_odd hold_odd hold_odd hold_odd hold_odd hold_odd hold_odd amalock_wires_top

* Output buffer, input held at its switching point, output loaded like PH0
vbuffer buffer_in 0 dc {vdd/2} ac 1
xbuffer vdd 0 buffer_in buffer_out amalock_outbuf
xsampler_buffer buffer_out 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xwires_top_buffer 0 buffer_in buffer_in buffer_in buffer_in buffer_in buffer_in
+ buffer_in buffer_in buffer_in buffer_in buffer_in buffer_in buffer_in buffer_in
+ buffer_out buffer_in buffer_in buffer_in buffer_in buffer_in buffer_in buffer_in amalock_wires_top

* Second copy with its inner node shorted to ground above DC
* The 1 F capacitor is open at the operating point and leaves only the second
* inverter's own noise at the output, as the held input does for a ring stage.
xsecond vdd 0 buffer_in second_out amalock_outbuf
csecond_mid xsecond.mid 0 1
xsampler_second second_out 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xwires_top_second 0 buffer_in buffer_in buffer_in buffer_in buffer_in buffer_in
+ buffer_in buffer_in buffer_in buffer_in buffer_in buffer_in buffer_in buffer_in
+ second_out buffer_in buffer_in buffer_in buffer_in buffer_in buffer_in buffer_in amalock_wires_top

.control
echo "jitter: finding the switching points"
op
let supply = v(vdd)
set supply_value = "$&supply"

* Find the ring trip points, where a node equals its held inputs
dc vhold_even 0 $supply_value 5m
let trip_even = -1
meas dc trip_even when v(even)=v(hold_even)
set trip_even_value = "$&trip_even"
dc vhold_odd 0 $supply_value 5m
let trip_odd = -1
meas dc trip_odd when v(odd)=v(hold_odd)
set trip_odd_value = "$&trip_odd"

* Find the buffer input that puts its output at half supply, coarse then fine
dc vbuffer 0 $supply_value 5m
let half = v(vdd)[0]/2
let trip_buffer = -1
meas dc trip_buffer when v(buffer_out)=half
let low = trip_buffer - 5m
let high = trip_buffer + 5m
set low_value = "$&low"
set high_value = "$&high"
dc vbuffer $low_value $high_value 50u
let half = v(vdd)[0]/2
let trip_buffer = -1
meas dc trip_buffer when v(buffer_out)=half
set trip_buffer_value = "$&trip_buffer"
echo "jitter: trip points $trip_even_value $trip_odd_value V, buffer input $trip_buffer_value V"

alter vhold_even dc = $trip_even_value
alter vhold_odd dc = $trip_odd_value
alter vbuffer dc = $trip_buffer_value
op
print v(even) v(odd) v(buffer_in) v(xbuffer.mid) v(buffer_out) v(second_out)
set mid_value = "$&v(xbuffer.mid)"
set out_value = "$&v(buffer_out)"

echo "jitter: noise from 1 MHz to 10 GHz"
noise v(even) vhold_even dec 20 1e6 1e10
set noise_even = "$&onoise_total"
noise v(odd) vhold_odd dec 20 1e6 1e10
set noise_odd = "$&onoise_total"
noise v(xbuffer.mid) vbuffer dec 20 1e6 1e10
set noise_mid = "$&onoise_total"
noise v(second_out) vbuffer dec 20 1e6 1e10
set noise_out = "$&onoise_total"
noise v(buffer_out) vbuffer dec 20 1e6 1e10
echo $noise_even $noise_odd $noise_mid $noise_out
print onoise_total

echo "jitter: edge rates of the running chain"
save v(xdut.r0) v(xdut.r1) v(xdut.xout0.mid) v(ph0)
tran 2p 14n 0 2p
foreach edge 1 2 3 4 5
  meas tran t_rise_$edge when v(xdut.r0)=$trip_even_value rise=$edge td=9n
  meas tran s_rise_$edge deriv v(xdut.r0) at=t_rise_$edge
  meas tran t_fall_$edge when v(xdut.r0)=$trip_even_value fall=$edge td=9n
  meas tran s_fall_$edge deriv v(xdut.r0) at=t_fall_$edge
end
meas tran t_last when v(xdut.r0)=$trip_even_value rise=last
wrdata chain.txt v(xdut.r0) v(xdut.r1) v(xdut.xout0.mid) v(ph0)
.endc
.end
