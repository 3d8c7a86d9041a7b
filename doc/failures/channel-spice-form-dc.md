# Channel: S-parameters of the SPICE form at DC

Converting the fitted SPICE form to S-parameters through its admittance matrix stopped with a singular matrix at the DC point.

The propagation fits are held at exactly 1 at DC, so each mode of the SPICE form is a lossless connection there, and a short between the two ends has no admittance matrix.

We now form the S-matrix straight from the cascade's chain matrix with voltage waves, which is regular at DC. Note that the SPICE channel's DC loss is therefore 0 dB against the model's 0.25 dB; the fits hold down to about 10 kHz, far below what an 18 ns transient can see.
