.subckt replica_bias VDD VSS VBP VBP1 VCASP VBNC

* M3 reference diode, bias_dac sinks its current here
xmpb VBP VBP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2

* copy of the bias current into an nmos reference
xmpm NB VBP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
xmnb NB NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* M5A reference diode, same 5 um fingers as M5A
xmp1 VBP1 VBP1 VDD VDD sg13_lv_pmos w=20u l=0.3u ng=4
xmn1 VBP1 NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* M7 gate from a narrow diode, puts D2 near 0.8 V so M3 keeps 0.2 V above its Vdsat
xmpc VCASP VCASP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xmnc VCASP NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* M8 gate from a narrow nmos diode, splits G's slack between M4 and M8 at every corner
xmpn VBNC VBP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
xmnn VBNC VBNC VSS VSS sg13_lv_nmos w=1.7u l=0.3u ng=1

* decoupling, keeps switch kickback off the bias lines
xcbp VDD VBP cap_cmim w=18u l=18u
xcb1 VDD VBP1 cap_cmim w=18u l=18u
xcbc VCASP VSS cap_cmim w=18u l=18u
xcbn VBNC VSS cap_cmim w=18u l=18u
.ends replica_bias
