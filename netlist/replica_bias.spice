.subckt replica_bias VDD VSS VBP VBP1 VCASP VBNC

* M3 reference diode, bias_dac sinks its current here; at the length of M3 and in its 5 um fingers
xmpb VBP VBP VDD VDD sg13_lv_pmos w=20u l=0.3u ng=4

* copy of the bias current into an nmos reference
xmpm NB VBP VDD VDD sg13_lv_pmos w=20u l=0.3u ng=4
xmnb NB NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* M5A reference diode, same 5 um fingers as M5A, six of them so M5A's current stays as before the
* bias units grew by a quarter
xmp1 VBP1 VBP1 VDD VDD sg13_lv_pmos w=30u l=0.3u ng=6
xmn1 VBP1 NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* M7 gate from a narrow diode: D2 sits where M3 and M7 keep at least 0.1 V above Vdsat at every corner,
* and a lower D2 was worth more THD at ss_hot than a higher one
xmpc VCASP VCASP VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
xmnc VCASP NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* M8 gate at 1.5 times a replica of G, so M4's VDS stays near G/2 and M4 and M8 share the slack
* VGS4 - Vdsat4 - Vdsat8 as G falls with temperature
* 0.7 of the VBP current puts the replica a little under the mirror's density, because a higher VBNC cost THD at ss_cold
xmpn VBNC VBP VDD VDD sg13_lv_pmos w=14u l=0.3u ng=4
* M8 replica, one ninth of M8 in the same 5 um fingers
xmnc8 VBNC VBNC NY VSS sg13_lv_nmos w=20u l=0.13u ng=4
* M4 replica, one ninth of M4 under its own cascode, so its VDS and DIBL match M4's
xmnn NY NG VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
* three equal diodes put NG at two thirds of VBNC, with wells at their sources so no body effect
* unbalances them. At 10 um the string carries over 1 nA at ss_cold and near 3 uA at fast pmos, 125 C.
xmpd1 NG NG VBNC VBNC sg13_lv_pmos w=10u l=0.13u ng=1
xmpd2 NM NM NG NG sg13_lv_pmos w=10u l=0.13u ng=1
xmpd3 VSS VSS NM NM sg13_lv_pmos w=10u l=0.13u ng=1

* decoupling, keeps switch kickback off the bias lines
xcbp VDD VBP cap_cmim w=18u l=18u
xcb1 VDD VBP1 cap_cmim w=18u l=18u
xcbc VCASP VSS cap_cmim w=18u l=18u
xcbn VBNC VSS cap_cmim w=18u l=18u
.ends replica_bias
