.subckt replica_bias VDD VSS VBP VBP1 VCASP VBNC

* M3 reference diode, bias_dac sinks its current here
xmpb VBP VBP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2

* copy of the bias current into an nmos reference
xmpm NB VBP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
xmnb NB NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* M5A reference diode, same 5 um fingers as M5A
xmp1 VBP1 VBP1 VDD VDD sg13_lv_pmos w=20u l=0.3u ng=4
xmn1 VBP1 NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* M7 gate from a narrow diode: D2 sits where M3 and M7 keep at least 0.1 V above Vdsat at every corner,
* and a lower D2 was worth more THD at ss_hot than a higher one
xmpc VCASP VCASP VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
xmnc VCASP NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* M8 gate from a narrow nmos diode at M8's length, so it tracks M8's VT and leaves M4 the larger
* share of G's slack (at least 70 mV for M4 and 40 mV for M8 over the corners at codes 0 and 15)
xmpn VBNC VBP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
xmnn VBNC VBNC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* decoupling, keeps switch kickback off the bias lines
xcbp VDD VBP cap_cmim w=18u l=18u
xcb1 VDD VBP1 cap_cmim w=18u l=18u
xcbc VCASP VSS cap_cmim w=18u l=18u
xcbn VBNC VSS cap_cmim w=18u l=18u
.ends replica_bias
