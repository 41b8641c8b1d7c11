# Behavioural model against the extracted transistors

## Sample instants moved with the signal

The first THD sweep of the model over frequency (`make datasheet`) rose from -70 dBc at 12 MHz to -51 dBc at 496 MHz at tt, although a static cubic ahead of a pole pair cannot distort more at a higher tone. Sampling the same run on a fixed 1 ns grid gave -70.1 dBc at 97.66 MHz and -71.6 dBc at 496 MHz. The sampler found each instant from the fall of its own switch gate, and the switch couples the signal back onto that gate, so each crossing moved by a signal-dependent fraction of a picosecond. The error grows with the slope of the tone, and at 97.66 MHz it was worth about 0.6 dB on the model (-69.4 against -70.05 dBc).

Fix: the detected edges are put on their best-fit periodic grid before the 20 ps sample offset is taken off, and an edge more than a tenth of a period off the grid fails the measurement. Every THD figure (the thd bench, the model bench and the datasheet sweeps) uses the same function, so the sign-off figures after this change come from the new instants.

## Optimistic away from tt

The model's THD came within 1.80 dB of the extracted transistors at tt and 0.30 dB at sf_hot, but it was 5.40, 3.94 and 4.41 dB optimistic at ss_cold, ss_hot and ff_cold (`make model`, with the sample instants on the clock grid; before that fix the figures were 1.37, 0.28, 5.07, 3.68 and 4.20 dB). The cubic is fitted from one period of a 10 MHz tone, where the buffer is quasi-static. At 97.66 MHz the follower also carries the capacitive load current and the output is still settling from the start of the track phase at the slow corners, so the transistors' distortion grows with frequency while the model's does not. A model with a frequency-dependent term would close the gap. It is not part of the specified model structure, so the corner figures are recorded and listed as open.
