# Residual on VS at the sample

At the start of PH1 all 15 input capacitors move from their taps back to VS, and their charge
kicks VS by up to about 0.2 V. VS must settle through the 100 ohm source and the input switch
before PH1E falls. In calibration only the selected comparator's capacitor follows VS, so the
mux carries almost no charge (review R4). The `sampler_residual` bench holds AIN on tap 4
(0.45 V), where the kick in conversion is large, for 10 cycles, then calibrates comparator 4
through the mux, and prints VS at the falling edge of PH1E.

| quantity | figure | budget |
|---|---|---|
| VS minus the 0.45 V source, conversion (`residual_ain_mv`) | 1.33 mV | 0.1 mV |
| VS minus tap 4, calibration (`residual_mux_mv`) | -0.58 mV | 0.1 mV |

Figures from `signoff sim signoff/bhiroq.toml sampler_residual --corner typical`, on the
schematic, with the 48u input switch and the LAT pulse that ends 0.3 ns after PH1 rises. Both
miss the architecture's budget of 0.1 mV. Before the LAT pulse the residual was 4.9 mV, because
the latches' precharge at the falling clock edge kicked the floating gates 250 ps before the
sample (doc/failures.md). The remaining residual is a threshold shift that depends on the input
level in conversion and is not removed by calibration, so it adds to the calibrated threshold
error that the `calibrate` bench measures through AIN.
