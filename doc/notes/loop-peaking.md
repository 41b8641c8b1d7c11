# Current-loop peaking with K = 3

The first cut with a 1:3 mirror, M3 at L = 0.3 um and M7's well at D2 peaked by 5.4 to 6.6 dB near 1.8 GHz at tt (ac run with ideal loads, switches absent), while the same core with the mirror gate held at its DC level was flat with 1.45 GHz of bandwidth. The loop through M9, OUT, M2, D2, M7 and G has its dominant pole at OUT (1 pF) and two more poles at D2 and G near 2 GHz, so a return ratio of 3 leaves little phase.

Fix: K = 1.5 (M4 to M9 as 2 to 3 in fingers), M3 and M7 at L = 0.13 um, M7's bulk at VDD so the D2 node does not carry an n-well, and M12 and M5B at L = 0.13 um. Peaking fell to 0.3 dB at tt and at most 0.55 dB at ss_cold and ff_cold in the same run set, and the stab bench reads about 108 degrees and 12 dB at tt.

A cap at G alone (up to 500 fF) only brought the peaking to 0.8 to 1.2 dB and cost 20% of the bandwidth, so it was not kept.

The gain margin is the thinnest loop figure, 10.2 dB at ff_cold. A 200 fF MIM cap at G raised it to 11.1 dB, but cost 0.6 to 2 dB of THD at the slow corners (-56.8 dBc at ss_hot and ss_cold, -56.4 dBc at sf_hot) and 10% of the bandwidth at tt, so it was not kept.
