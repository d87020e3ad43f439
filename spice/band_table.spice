* Amalock band code for each corner
* Codes from the ring-alone sweep and the full-chain runs: tt 3, ss_cold 1, ff_hot 7, picked by skew.
.param band_code = {skew < -0.5 ? 1 : skew > 0.5 ? 7 : 3}
.param band_b0 = {band_code - 2*floor(band_code/2)}
.param band_b1 = {floor(band_code/2) - 2*floor(band_code/4)}
.param band_b2 = {floor(band_code/4)}
