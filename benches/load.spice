.subckt sampler OUT HOLD CLK VDD VSS
* track switch, Ron under 44 ohm at ss_cold and the output common mode
xsw OUT GATE HOLD VSS sg13_lv_nmos w=80u l=0.13u ng=16
xdrv GATE CLK VDD VSS sg13g2_buf_8
* 1 pF at 1.5 fF/um2 with its edge
xcap HOLD VSS cap_cmim w=25.77u l=25.77u
.ends sampler

.subckt reference_mirror OUT REF VDD cout=3p
* 1:1 pmos mirror, the ideal reference sinks its current from REF
* wide and long, so its VDS stays 0.18 V above Vdsat with OUT at 0.74 V from 1.14 V
xdiode REF REF VDD VDD sg13_lv_pmos w=80u l=2u ng=16
xout OUT REF VDD VDD sg13_lv_pmos w=80u l=2u ng=16
cout OUT VDD {cout}
.ends reference_mirror
