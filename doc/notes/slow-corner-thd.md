# THD at the slow corners

After the headroom fixes, the thd bench still read -56.4 dBc at ss_cold and -55.1 dBc at ss_hot at bias code 15, where the trim puts slow dies. THD at X stayed near -63 dBc there, so the second stage and its load were the cause. The first sampling switch (40 um) had only 2.8 GHz of track bandwidth at ss_cold against the 3 GHz row, and its on-resistance, which rises on each positive peak, drew a distorted current from OUT.

Fix: the bench switch is 80 um wide (4.8 GHz at ss_cold), the mirror devices M4, M8, M14 and M9 are 1.5 times wider, M2 is 300 um wide, and the VCASP diode is 0.6 um wide to give M7 more room. In the sign-off run of `make test` the THD is -58.6 dBc at ss_cold, -57.4 dBc at ss_hot and -57.3 dBc at the project's sf_hot corner, all at code 15. A 120 um switch was worse at ss_hot (-55.4 dBc), because its junction capacitance loads OUT nonlinearly. A longer M2 (L = 0.5 um) and longer mirror devices (L = 0.4 um) were also tried at ss_hot, at -55.1 and -55.5 dBc, and were not kept.

The held-sample THD at ss_cold is -49.6 dBc with the specification's plain NMOS switch (track bandwidth 1.23 GHz at the output peak). The switch, not the buffer, limits the held sample there.
