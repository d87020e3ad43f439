* Amalock band code for each corner
* Codes closest to 1.0 GHz in the ring-alone sweep: tt 3, ss_cold 0, ff_hot 6, picked by skew.
.param band_code = {skew < -0.5 ? 0 : skew > 0.5 ? 6 : 3}
.param band_b0 = {band_code - 2*floor(band_code/2)}
.param band_b1 = {floor(band_code/2) - 2*floor(band_code/4)}
.param band_b2 = {floor(band_code/4)}
