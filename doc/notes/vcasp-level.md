# D2 too close to VDD

With a 2 um VCASP diode, D2 sat at 0.94 V at tt, leaving M3 0.26 V against a Vdsat of 0.2 V, and less at 1.14 V. The narrow diode of the replica sets VCASP, and D2 follows as VCASP plus VSG7.

Fix: the VCASP diode is 0.5 um wide, which puts D2 at 0.79 V at tt and 0.80 V at ss_cold with 1.14 V.
