* Amalock band code for each condition
* The code comes from the process corner (skew), the supply and the temperature, by the rule in
* Ring-alone band sweep (Choosing the code). temper is read in B sources, because .param
* cannot see it.
.param band_base = {skew < -0.5 ? 0.5 : skew > 0.5 ? 5.2 : 2.3}
.param band_per_volt = 10.6
.param band_per_kelvin = -0.021
.param band_per_volt_kelvin = -0.017

.subckt amalock_band_code VDD B0 B1 B2
bcode code 0 v = max(0, min(7, floor({band_base} + {band_per_volt}*({vdd} - 1.8) + {band_per_kelvin}*(temper - 27) + {band_per_volt_kelvin}*({vdd} - 1.8)*(temper - 27) + 0.5)))
bbit0 B0 0 v = v(VDD) * (v(code) - 2*floor(v(code)/2 + 0.01))
bbit1 B1 0 v = v(VDD) * (floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bbit2 B2 0 v = v(VDD) * floor(v(code)/4 + 0.01)
.ends
