# THD limited by M5 and M9 headroom

With M5B and M12 at 60 um and M9 at 30 um the differential THD at tt was -54.4 dBc, with HD3 already at -57.9 dBc at X. M5B sat at a Vdsat of 0.29 V with 0.41 V across it, so it left saturation on each positive peak of X, and M9 (Vdsat 0.23 V at 0.33 V) did the same on each trough of OUT.

Fix: M1 at 400 um lowers VSG1 and so X, M5B and M12 at 100 um and L = 0.13 um, M5A at 300 um, M2 at 200 um and M9 at 90 um. HD3 at tt went to -67 dBc (thd bench, transistors, trimmed).

At ss_cold and ss_hot the trim takes the bias code to 15, and the THD there was -54.6 and -55.1 dBc. That case is followed in the slow-corner note.
