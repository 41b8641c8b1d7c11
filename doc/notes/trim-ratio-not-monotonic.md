# Bias trim ratio is flat and not monotonic

The bias trim searches the code for the 1 GHz to 10 MHz gain ratio nearest the typical die's ratio at code 8. On the typical die it returned code 1 where code 8 was expected. A scan of all sixteen codes at tt (27 C, 1.2 V, with the inter-block wire loads) gave 0.9685 at code 0, a minimum of 0.9634 at codes 8 and 9, and 0.9645 at code 15. The bandwidth is near 2 GHz with the switches on, so the 1 GHz gain hardly depends on the bias, while the 10 MHz gain falls by about 1% from code 0 to code 15. The ratio is therefore U-shaped and spans less than 0.6%, and the mismatch of one die moves it by a sigma of 0.4% (offset bench, 30 samples).

An exhaustive search that kept the code nearest the target was tried. At ss_cold every ratio lies below the target, the two ends of the U differ by less than 0.1%, and a 40 fF change of the wire loads moved the choice from code 15 to code 0, where the THD fell to -52.9 dBc (sign-off run of that change).

Fix: the binary search of the plan is kept. It assumes a ratio that rises with the code, so a die whose ratio stays below the target at every code rails at 15 and one above it rails at 0 or 1, each with a "trim:" line where the residual exceeds 0.005. Slow dies, which need the current for their THD, so always get code 15. The typical die lands on code 1 and the mismatch samples at tt scatter between 1 and 15. The test that expects code 8 on the typical die is kept as a known miss. The circuit meets its rows at the codes that the trim picks, and the THD at tt is -63.7 dBc at code 0 (thd bench with the codes held).
