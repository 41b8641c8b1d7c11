# Offset trim through a gate resistor made the drift worse

To stop the correction from growing as gm1 falls with temperature, the DAC current was steered into a 3 um rppd resistor (about 0.8 kOhm) in each M5B gate line, bypassed by 2 pF, so that the correction became a voltage drop that does not scale with 1/gm1. The nominal correction then moved by -9% at -40 C and +13% at 125 C.

The offset bench (30 mismatch samples at tt, trimmed at 27 C) got worse, not better: the sigma at 125 C rose from 0.77 to 1.32 mV and the worst sample from 1.73 to 2.58 mV. Most of the untrimmed offset is mirror mismatch (M9 against M4, M14 against M4, M12 against M5B), which reaches the input as a current over a gm and so drifts like the original correction. The resistor-and-cap pair also put a pole and zero near 100 MHz into the M5B path and cut the bandwidth from 2.19 to 1.77 GHz.

Fix: the resistor was taken out, and the DAC steers into the M12 diode nodes again. The residual drift stays open and is listed with the offset row.
