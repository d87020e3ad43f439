Injection driver self-bias loops stability
* The driver cell comes from the configuration's cell list

* Power the drivers and release them
vdd vdd 0 {vdd}
ven en 0 {vdd}
ven_b en_b 0 0
ven_late en_late 0 {vdd}
ven_late_b en_late_b 0 0

* Feed each input from the PPF common mode through 2 kohm
vppf ppf 0 {vdd-0.35}
rppf_forward ppf in_forward 2k
rppf_return ppf in_return 2k

* Load two identical drivers with their injection pair gates and route, about 30 fF
xforward vdd 0 in_forward inj_forward en en_b en_late en_late_b a_forward amalock_injdrv
xreturn vdd 0 in_return inj_return en en_b en_late en_late_b a_return amalock_injdrv
cload_forward inj_forward 0 30f
cload_return inj_return 0 30f

* Two more copies for the INJ stage's own loop, from D to INJ through R2
rppf_forward_inj ppf in_forward_inj 2k
rppf_return_inj ppf in_return_inj 2k
xforward_inj vdd 0 in_forward_inj inj_forward_inj en en_b en_late en_late_b a_forward_inj amalock_injdrv
xreturn_inj vdd 0 in_return_inj inj_return_inj en en_b en_late en_late_b a_return_inj amalock_injdrv
cload_forward_inj inj_forward_inj 0 30f
cload_return_inj inj_return_inj 0 30f

* The loop is internal to the cell, so it cannot be cut with a series element.
* Instead the inverter input (a) of one copy and its output (b) of the other are
* driven through 1 F, which is open at DC and leaves the bias untouched.
vtest_a test_a 0 dc 0 ac 1
ctest_a test_a a_forward 1
vtest_b test_b 0 dc 0 ac 1
ctest_b test_b xreturn.b 1
vtest_d test_d 0 dc 0 ac 1
ctest_d test_d xforward_inj.d 1
vtest_inj test_inj 0 dc 0 ac 1
ctest_inj test_inj inj_return_inj 1

.control
echo "stability: operating point and ac sweep"
op
print v(a_forward) v(xforward.b) v(a_return) v(xreturn.b)
ac dec 40 1e3 1e11

* Build the two-node admittance matrix of a and b from the two driven copies.
* The return ratio of the inverter follows from it, with R_f and the gate-drain
* capacitance as the feedback network.
let gain_forward = v(xforward.b)/v(a_forward)
let admittance_a = -i(vtest_a)/v(a_forward)
let gain_return = v(a_return)/v(xreturn.b)
let admittance_b = -i(vtest_b)/v(xreturn.b)
let loop = -gain_return*(gain_forward*admittance_b - gain_return*admittance_a)/(admittance_b - gain_return*gain_return*admittance_a)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
settype decibel loop_db

* Find the unity crossing, and refuse a gain that comes back above unity
let unity_hz = -1
meas ac low_db find loop_db at=1e3
meas ac unity_hz when loop_db=0 fall=1
if unity_hz lt 0
  echo "stability: FAIL, the loop gain never falls through unity"
  quit 1
end
meas ac peak_after_db max loop_db from=unity_hz to=1e11
if peak_after_db gt 0
  echo "stability: FAIL, the loop gain comes back above unity"
  quit 1
end
meas ac phase_at_unity find loop_deg at=unity_hz
let loop_gain_db = low_db
let phase_margin_deg = 180 + phase_at_unity
let unity_ghz = unity_hz/1e9
print loop_gain_db
print unity_ghz
print phase_margin_deg

* Repeat for the INJ stage, with D and INJ in place of a and b
let gain_forward = v(inj_forward_inj)/v(xforward_inj.d)
let admittance_a = -i(vtest_d)/v(xforward_inj.d)
let gain_return = v(xreturn_inj.d)/v(inj_return_inj)
let admittance_b = -i(vtest_inj)/v(inj_return_inj)
let loop = -gain_return*(gain_forward*admittance_b - gain_return*admittance_a)/(admittance_b - gain_return*gain_return*admittance_a)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
settype decibel loop_db
let unity_inj_hz = -1
meas ac low_inj_db find loop_db at=1e3
meas ac unity_inj_hz when loop_db=0 fall=1
if unity_inj_hz lt 0
  echo "stability: FAIL, the INJ stage's loop gain never falls through unity"
  quit 1
end
meas ac peak_inj_db max loop_db from=unity_inj_hz to=1e11
if peak_inj_db gt 0
  echo "stability: FAIL, the INJ stage's loop gain comes back above unity"
  quit 1
end
meas ac phase_inj_at_unity find loop_deg at=unity_inj_hz
let phase_margin_deg = 180 + phase_inj_at_unity
print phase_margin_deg
.endc
.end
