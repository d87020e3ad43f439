* Amalock band code for each corner
* Codes from the ring-alone sweep: tt 2, ss_cold 0, ff_hot 6, picked by the corner parameter skew.
.param band_code = {skew < -0.5 ? 0 : skew > 0.5 ? 6 : 2}
.param band_b0 = {band_code - 2*floor(band_code/2)}
.param band_b1 = {floor(band_code/2) - 2*floor(band_code/4)}
.param band_b2 = {floor(band_code/4)}
