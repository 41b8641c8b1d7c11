# Mirror ratios off by finger width

M5A carried 1.9 mA where its 12:1 ratio to a 50 uA diode asked for 0.6 mA. The diode was one 25 um finger and M5A thirty fingers of 10 um. In the kit's PSP model the current density depends strongly on the width of one finger: at VSG = 0.6 V and L = 0.3 um a single 25 um finger gives 2.3 uA/um, a 10 um finger 6.6 uA/um and a 20 um finger 4.3 uA/um (probe deck of four PMOS devices at tt, 27 C).

Fix: every device of a mirror group is drawn in fingers of 5 um, and each ratio is a ratio of finger counts (M3 50 to 2, M5A 60 to 4). The gm/ID tables are taken at W = 10 um with ng = 2, the same finger width.
