Amalock input buffer and polyphase filter

* Supply the block and the fixture apart
vdd vdd 0 {vdd}
vfix vfix 0 {vdd}

* Stand NBIAS as the bias block's diode
ibias vfix nbias 100u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145

* Drive the clock from a 100-ohm differential source
vckp ckp_source 0 sin({vdd-0.3} 0.2 1g 0 0 0)
vckn ckn_source 0 sin({vdd-0.3} 0.2 1g 0 0 180)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* Place the blocks
xinbuf vdd 0 ckp ckn nbias bp bn amalock_inbuf
xppf 0 bp bn q0 q90 q180 q270 amalock_ppf

* Load each output as a driver input
xload0 q0 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload90 q90 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload180 q180 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xload270 q270 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1

.include build/netlist/amalock_inbuf.spice
.include build/netlist/amalock_ppf.spice

.control
save v(vdd) v(bp) v(bn) v(q0) v(q90) v(q180) v(q270) i(vdd)
tran 2p 20n 0 2p
echo "front_block: transient done, measuring the last five cycles"
let period = 1n

* Measure the buffer output
let vdiff = v(bp) - v(bn)
let vcm = (v(bp) + v(bn))/2
meas tran inbuf_cm_v avg vcm from=15n to=20n
let inbuf_cm_drop_v = v(vdd)[0] - inbuf_cm_v
meas tran diff_high max vdiff from=15n to=20n
meas tran diff_low min vdiff from=15n to=20n
let inbuf_diff_vpp = diff_high - diff_low
meas tran idd_avg avg i(vdd) from=15n to=20n
let inbuf_idd_ma = -idd_avg*1e3

* Find swing and mean crossings of each output
foreach out q0 q90 q180 q270
  meas tran mean_$out avg v($out) from=15n to=20n
  meas tran high_$out max v($out) from=15n to=20n
  meas tran low_$out min v($out) from=15n to=20n
  let {$out}_vpp = high_$out - low_$out
  foreach k 1 2 3 4
    meas tran rise{$k}_$out when v($out)=mean_$out rise=$k td=15.5n
    meas tran fall{$k}_$out when v($out)=mean_$out fall=$k td=15.5n
  end
end

* Fold each edge's lag behind Q0 into one period
foreach out q90 q180 q270
  foreach k 1 2 3 4
    let rcycles{$k}_$out = (rise{$k}_$out - rise{$k}_q0)/period
    let fcycles{$k}_$out = (fall{$k}_$out - fall{$k}_q0)/period
    let rlag{$k}_$out = 360*(rcycles{$k}_$out - floor(rcycles{$k}_$out))
    let flag{$k}_$out = 360*(fcycles{$k}_$out - floor(fcycles{$k}_$out))
  end
  compose lags_$out values rlag1_$out rlag2_$out rlag3_$out rlag4_$out flag1_$out flag2_$out flag3_$out flag4_$out
  let {$out}_lag_deg = mean(lags_$out)
end

* Take worst step error and smallest swing
compose step_errors values q90_lag_deg-90 q180_lag_deg-180 q270_lag_deg-270
let quad_error_deg = vecmax(abs(step_errors))
compose swings values q0_vpp q90_vpp q180_vpp q270_vpp
let ppf_min_vpp = vecmin(swings)

* Report the figures
foreach figure inbuf_cm_v inbuf_cm_drop_v inbuf_diff_vpp inbuf_idd_ma q0_vpp q90_vpp q180_vpp q270_vpp ppf_min_vpp q90_lag_deg q180_lag_deg q270_lag_deg quad_error_deg
  print {$figure}
end
.endc

.end
