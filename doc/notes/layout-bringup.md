# Slips found while bringing up the csf_core layout

- A dummy is dropped by LVS only when its drain, gate and source are on one net. An end dummy next to a drain (for example OUT of an odd-fingered M9) with its gate at VSS would be counted as an extra device. Dummies therefore share diffusion only with a rail column. Where an island ends on a signal column, the dummy is drawn on its own piece of active 0.3 um away, tied to the rail on all three terminals.
- M4, M8, M9 and M14 moved to L = 0.13 um and M8 to 36 fingers while the layout was being drawn, and the first LVS reported the old lengths. Editing the device table at the top of layout/csf_core.py was the whole fix. A scratch run with odd finger counts and L of 0.15, 0.2 and 0.5 um also passed DRC and LVS without further edits.
- `meas ac ... find vdb(outp,outn)` fails in an ngspice control block with "no such vector". The core_ac deck builds `gain = db(v(outp) - v(outn))` with let and measures that.
- The planted layout fault first rebuilt the GDS through make. In a copied tree every file carries a new time stamp, so make also tried to rebuild build/venv from requirements.txt, even though the venv is only an order-only prerequisite. The fault now runs build/venv/bin/python layout/csf_core.py directly.

## Latch-up spacing in the taller PMOS band

With M1 at 160 fingers, M3 at 100, M5A at 60 and M5B and M12 at 40, the PMOS rows were split over more rows to keep the core near 100 um wide, and the six rows between the n+ rings of one band left P+ active 20 to 25 um from the nearest well tie, so KLayout's DRC flagged rule LU.a four times (`signoff run signoff/csf_core.toml`). The band now ends after row P5 and the next rows start a band with their own n+ ring (BAND_BREAKS in layout/csf_core.py). DRC is clean, LVS matches, and the core is 97.6 um by 139.9 um.
