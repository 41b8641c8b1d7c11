# Bias trim ratio is flat and not monotonic

The bias trim was first a binary search over the 1 GHz to 10 MHz gain ratio. On the typical die it returned code 1 where code 8 was expected. A scan of all sixteen codes at tt (bench trim, 27 C, 1.2 V) showed a ratio of 0.9663 at code 0, a minimum of 0.9626 at code 8 and 0.9642 at code 15. The bandwidth is near 2 GHz with the switches on, so the 1 GHz gain hardly depends on the bias, and the small peaking term bends the curve back up above code 8.

Fix: the search tries all sixteen codes (sixteen three-point AC runs, under a second) and keeps the one nearest the target, the typical die's ratio at code 8. Any residual above 0.005 is printed on a line that starts with "trim:", with "at a rail" when the code is 0 or 15.

The ratio moves by less than 0.5% over the code range at tt and ss_cold, so the search acts mostly as a corner detector: slow dies go to code 15 and ff_cold to code 0, each with a "trim:" line. The bias trim therefore does little to hold the bandwidth, which has margin at every corner without it.
