Amalock period jitter estimate
.include $ROOT/spice/amalock.spice
.include $ROOT/spice/band_table.spice
.include $ROOT/spice/wires_core.spice

* Supply, band code and the enable of the held stages
vdd vdd 0 {vdd}
ven_hold en_hold 0 {vdd}
xcode vdd band0 band1 band2 amalock_band_code

* Full chain for the edge rates, clock from a 100-ohm differential source
vckp ckp_source 0 sin({vdd-0.3} 0.2 1e9 0 0 0)
vckn ckn_source 0 sin({vdd-0.3} 0.2 1e9 0 0 180)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* Raise EN at the input phase that the phase bench uses
* The ring's start-up depends on that phase, so the edge rates come from the same start.
ven en_source 0 pwl(0 0 1n 0 1.1n {vdd})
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
+ pbias_ring_even nbias_ring_even pbias_inj_even nbias_inj_even fire_even amalock_ring
xband_even 0 even band0 band1 band2 plate_even amalock_bandcap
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
+ pbias_ring_odd nbias_ring_odd pbias_inj_odd nbias_inj_odd fire_odd amalock_ring
xband_odd 0 odd band0 band1 band2 plate_odd amalock_bandcap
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

* Find the ring trip points, where a node equals its held inputs, coarse then fine
dc vhold_even 0 $supply_value 50m
let trip_even = -1
meas dc trip_even when v(even)=v(hold_even)
let low = trip_even - 50m
let high = trip_even + 50m
set low_value = "$&low"
set high_value = "$&high"
dc vhold_even $low_value $high_value 2m
let trip_even = -1
meas dc trip_even when v(even)=v(hold_even)
set trip_even_value = "$&trip_even"
dc vhold_odd 0 $supply_value 50m
let trip_odd = -1
meas dc trip_odd when v(odd)=v(hold_odd)
let low = trip_odd - 50m
let high = trip_odd + 50m
set low_value = "$&low"
set high_value = "$&high"
dc vhold_odd $low_value $high_value 2m
let trip_odd = -1
meas dc trip_odd when v(odd)=v(hold_odd)
set trip_odd_value = "$&trip_odd"

* Find the buffer input that puts its output at half supply, coarse then fine
dc vbuffer 0 $supply_value 50m
let trip_buffer = -1
meas dc trip_buffer when v(buffer_out)=$supply_value/2
let low = trip_buffer - 50m
let high = trip_buffer + 50m
set low_value = "$&low"
set high_value = "$&high"
dc vbuffer $low_value $high_value 1m
let trip_buffer = -1
meas dc trip_buffer when v(buffer_out)=$supply_value/2
set trip_buffer_value = "$&trip_buffer"

* Stop unless every trip point was found
* Each check passes only when its condition holds, because a condition that
* cannot be evaluated (a missing vector or an empty value) reads as false.
if $trip_even_value gt 0 and $trip_odd_value gt 0 and $trip_buffer_value gt 0
  echo "jitter: ring trip points $trip_even_value V (injected node) and $trip_odd_value V, buffer input $trip_buffer_value V"
else
  echo "jitter: FAIL, a ring node or the buffer never reaches its switching point"
  quit 1
end

* Hold every stage at its switching point and check the operating point
alter vhold_even dc = $trip_even_value
alter vhold_odd dc = $trip_odd_value
alter vbuffer dc = $trip_buffer_value
op
let op_error = vector(4)
let op_error[0] = abs(v(even) - $trip_even_value)
let op_error[1] = abs(v(odd) - $trip_odd_value)
let op_error[2] = abs(v(buffer_out) - $supply_value/2)
let op_error[3] = abs(v(second_out) - $supply_value/2)
if vecmax(op_error) lt 50m
  echo "jitter: operating point within 50 mV of every switching point"
else
  echo "jitter: FAIL, the operating point misses the switching points"
  quit 1
end
set mid_value = "$&v(xbuffer.mid)"
set out_value = "$&v(buffer_out)"

* Integrate the noise at each switching point
* onoise_total is preset in the current plot, so a noise run that aborts leaves -1.
echo "jitter: noise from 1 MHz to 10 GHz at the switching points"
let onoise_total = -1
noise v(even) vhold_even dec 20 1e6 1e10
set noise_even = "$&onoise_total"
let onoise_total = -1
noise v(odd) vhold_odd dec 20 1e6 1e10
set noise_odd = "$&onoise_total"
let onoise_total = -1
noise v(xbuffer.mid) vbuffer dec 20 1e6 1e10
set noise_mid = "$&onoise_total"
let onoise_total = -1
noise v(second_out) vbuffer dec 20 1e6 1e10
set noise_out = "$&onoise_total"
if $noise_even gt 0 and $noise_odd gt 0 and $noise_mid gt 0 and $noise_out gt 0
  echo "jitter: rms noise $noise_even V (injected node), $noise_odd V, $noise_mid V (buffer inner node), $noise_out V (buffer output)"
else
  echo "jitter: FAIL, a noise run gave no result"
  quit 1
end

* Run the chain and take the edge rates at the same levels
echo "jitter: edge rates of the running chain"
save v(xdut.r0) v(xdut.r1) v(xdut.xout0.mid) v(ph0)
tran 2p 10n 0 5p
let slope_even = deriv(v(xdut.r0))
let slope_odd = deriv(v(xdut.r1))
let slope_mid = deriv(v(xdut.xout0.mid))
let slope_out = deriv(v(ph0))

* Read two edges of each kind once the ring runs steadily
* Every time is cleared before its measure, because a failed measure keeps its old value.
foreach edge 1 2
  let t_even_rise = -1
  let t_even_fall = -1
  let t_odd_rise = -1
  let t_odd_fall = -1
  let t_mid_fall = -1
  let t_out_rise = -1
  let even_rise_$edge = 0
  let even_fall_$edge = 0
  let odd_rise_$edge = 0
  let odd_fall_$edge = 0
  let mid_fall_$edge = 0
  let out_rise_$edge = 0
  meas tran t_even_rise when v(xdut.r0)=$trip_even_value rise=$edge td=7.5n
  meas tran even_rise_$edge find slope_even at=t_even_rise
  meas tran t_even_fall when v(xdut.r0)=$trip_even_value fall=$edge td=7.5n
  meas tran even_fall_$edge find slope_even at=t_even_fall
  meas tran t_odd_rise when v(xdut.r1)=$trip_odd_value rise=$edge td=7.5n
  meas tran odd_rise_$edge find slope_odd at=t_odd_rise
  meas tran t_odd_fall when v(xdut.r1)=$trip_odd_value fall=$edge td=7.5n
  meas tran odd_fall_$edge find slope_odd at=t_odd_fall
  meas tran t_mid_fall when v(xdut.xout0.mid)=$mid_value fall=$edge td=7.5n
  meas tran mid_fall_$edge find slope_mid at=t_mid_fall
  meas tran t_out_rise when v(ph0)=$out_value rise=$edge td=7.5n
  meas tran out_rise_$edge find slope_out at=t_out_rise
end
let rising = vector(4)
let rising[0] = even_rise_1
let rising[1] = even_rise_2
let rising[2] = odd_rise_1
let rising[3] = odd_rise_2
let falling = vector(4)
let falling[0] = even_fall_1
let falling[1] = even_fall_2
let falling[2] = odd_fall_1
let falling[3] = odd_fall_2
let buffer_edges = vector(4)
let buffer_edges[0] = -mid_fall_1
let buffer_edges[1] = -mid_fall_2
let buffer_edges[2] = out_rise_1
let buffer_edges[3] = out_rise_2
if vecmin(rising) gt 0 and vecmax(falling) lt 0 and vecmin(buffer_edges) gt 0
  echo "jitter: every node crossed its switching point twice in each direction"
else
  echo "jitter: FAIL, the chain is not running"
  quit 1
end

* Take each crossing as noise over slew, rising and falling edges alternating
let even_variance = $noise_even^2*(1/even_rise_1^2 + 1/even_rise_2^2 + 1/even_fall_1^2 + 1/even_fall_2^2)/4
let odd_variance = $noise_odd^2*(1/odd_rise_1^2 + 1/odd_rise_2^2 + 1/odd_fall_1^2 + 1/odd_fall_2^2)/4
let buffer_variance = $noise_mid^2*(1/mid_fall_1^2 + 1/mid_fall_2^2)/2 + $noise_out^2*(1/out_rise_1^2 + 1/out_rise_2^2)/2

* Add eight stage crossings per period, four of each kind, and the buffer at both ends
let period_variance = 4*even_variance + 4*odd_variance + 2*buffer_variance
let period_jitter_ps = sqrt(period_variance)*1e12
let ring_stage_jitter_fs = sqrt((even_variance + odd_variance)/2)*1e15
let buffer_jitter_fs = sqrt(buffer_variance)*1e15
let ring_slew_v_per_ns = (mean(rising) - mean(falling))/2*1e-9
let buffer_slew_v_per_ns = (out_rise_1 + out_rise_2)/2*1e-9
let noise_estimate = 1
if period_jitter_ps gt 0
  print noise_estimate
  print ring_slew_v_per_ns
  print buffer_slew_v_per_ns
  print ring_stage_jitter_fs
  print buffer_jitter_fs
  print period_jitter_ps
else
  echo "jitter: FAIL, no jitter figure"
  quit 1
end
.endc
.end
