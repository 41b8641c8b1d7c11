# Wide-swing mirror without headroom

With M4, M9 and M14 at L = 0.3 um the mirror diode G sat at VGS4 = 0.375 V at tt, and the two model saturation voltages of M4 and M8 took 0.28 V of it. M4 kept 18 mV and M8 83 mV above Vdsat at tt, and at sf_hot both were within a few millivolts of triode or inside it. The mirror gain then moved with the signal, and at ss_hot the loops added distortion: -57.4 dBc with the loops closed against -60.7 dBc with the mirror gates held at DC.

A shorter, wider M8 alone (180 um at L = 0.13 um) gained only 5 mV, because M8 was already near the weak-inversion floor of its Vdsat. The fix raises VT instead: M4, M9 and M14 at L = 0.13 um lift G by about 85 mV at the same current, since the threshold of sg13_lv_nmos falls with length (process specification, section 2.1). The VBNC diode in replica_bias moved to L = 0.13 um so it tracks M8, and was narrowed to 1 um so that M4 gets the larger share of the slack. D2 was then lowered by the VCASP diode (0.75 um) to keep M7 clear of triode with G higher.

Operating points at codes 0 and 15 on every corner (`make optable`, doc/operating_point.md) then gave at least 70 mV for M4, 41 mV for M8, 100 mV for M7 and 132 mV for M3 (sf_hot is the worst for M8 and M7, ss_cold for M3). VBNC is now a replica of G, which moves the split between M4 and M8 (design note "VBNC that tracks G").

The shorter mirror costs matching: M9 against M14 at 11.7 um² has a VT sigma of 1.1 mV, against 0.75 mV before. The offset row is rechecked on its 30 samples.

## Loops closed against held

The comparison holds the mirror gates at their own DC level through 1 GOhm and 1 uF (`python3 -m beige.bench thd --corner CORNER --held --codes BIAS OFFSET`) against the same command without `--held`, with the codes that the trim gives those corners. Schematic with estimated wire loads.

| Corner | Codes | Closed THD (dBc) | Held THD (dBc) |
| --- | --- | ---: | ---: |
| tt | 8, 16 | -70.1 | -66.1 |
| sf_hot | 15, 16 | -63.2 | -62.5 |
| ss_hot | 15, 16 | -60.9 | -60.5 |

Before the final D2 level was chosen, ss_hot was the corner where the closed loops lost to the held case, and three variants were run there with codes 15 and 16 held:

1. VBNC split moved toward M8 (VBNC diode 1.3 um): closed -60.4 dBc.
2. D2 raised (VCASP diode 1.2 um), more room for M7 and less for M3: closed -59.8 dBc.
3. D2 lowered (VCASP diode 0.75 um and 0.6 um), more room for M3: closed -60.56 and -60.76 dBc.

M3's headroom matters most there, and 0.6 um leaves M7 only 55 mV at sf_hot, so 0.75 um was kept. With the bias DAC's steered legs (design note "Floating node in a switched-off bias DAC leg") the final figures are those in the table.
