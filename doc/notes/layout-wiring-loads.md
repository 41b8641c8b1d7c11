# Extracted wire loads of csf_core

The first extraction of the drawn core gave the critical nodes several times the estimated wire loads that the schematic carried. The figures are per half, totals from the Magic netlist at tt (C only):

| net | estimate (fF) | extracted (fF) | largest partners |
|---|---|---|---|
| X | 20 | 180 | VSS 79, VDD 44, IN 27 |
| D2 | 15 | 107 | VDD 37, OUT 29, G 24 |
| OUT | 30 | 72 | VSS 31, D2 29 |
| G | 15 | 72 | S4 24, D2 24, GM 9 |
| N12 | 10 | 55 | VDD 28, VSS 13 |

Most of it is side coupling between the Metal1 straps of neighbouring source and drain columns, which is inherent to a multi-finger device and which the transistor model does not hold: 5 um straps at 0.30 um spacing give about 0.5 fF per pair, and M1 alone has 80 X to VSS pairs per half. The Metal2 tracks that run over the fingers add the rest. Magic's IHP technology gives the NWell no capacitance to the substrate, so the X wells add nothing here.

The loads were judged on their effect rather than their size. The core_ac bench gives 2.02 GHz at tt with the extracted core against 2.27 GHz with the bare schematic (1.92 and 2.16 GHz at ss_cold, 2.48 and 2.77 GHz at ff_cold), with no peaking. The loop bench (benches/stab.sp with the extracted core in a scratch configuration) gives 106 to 108 degrees of phase margin and 12.2 to 14.9 dB of gain margin at tt, ss_cold and ff_cold, which is more gain margin than the schematic shows. The layout was therefore kept as drawn. Should the loads have to come down later, the straps can be narrowed from 0.21 um to the 0.16 um contact width away from the vias, and the Metal2 tracks can be moved off the X and D2 fingers.
