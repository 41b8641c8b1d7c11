.subckt offset_dac VDD VSS IOFS OFST4 OFST3 OFST2 OFST1 OFST0 NP NN

* unit source of 10 uA at w/l=2 for a vdsat near 0.2 V, l=4u for matching and output resistance
.param unit_w=8u unit_l=4u
* the diode is this many units wide, so one unit carries Iofs/diode_units
.param diode_units=2
* wide switch keeps its source below 0.7 V at ss, -40 C, so the unit source stays saturated
.param switch_w=2u switch_l=0.13u

* reference diode
xdio IOFS IOFS VDD VDD sg13_lv_pmos w={diode_units*unit_w} l={unit_l} ng={diode_units}

* bit buffers
* minimum-length inverters, static so no supply current
xinv0n ofst0_n OFST0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv0p ofst0_n OFST0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbuf0n ofst0_on ofst0_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuf0p ofst0_on ofst0_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv1n ofst1_n OFST1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1p ofst1_n OFST1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbuf1n ofst1_on ofst1_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuf1p ofst1_on ofst1_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv2n ofst2_n OFST2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2p ofst2_n OFST2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbuf2n ofst2_on ofst2_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuf2p ofst2_on ofst2_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv3n ofst3_n OFST3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv3p ofst3_n OFST3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbuf3n ofst3_on ofst3_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuf3p ofst3_on ofst3_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv4n ofst4_n OFST4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv4p ofst4_n OFST4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbuf4n ofst4_on ofst4_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuf4p ofst4_on ofst4_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* weighted sources, each steered to NP when its bit is high and to NN when low
* switch widths scale with the weight so every leg sees the same drop
* 1 unit
xsrc0 s0 IOFS VDD VDD sg13_lv_pmos w={1*unit_w} l={unit_l} ng=1
xswp0 NP ofst0_n s0 VDD sg13_lv_pmos w={1*switch_w} l={switch_l} ng=1
xswn0 NN ofst0_on s0 VDD sg13_lv_pmos w={1*switch_w} l={switch_l} ng=1
* 2 units
xsrc1 s1 IOFS VDD VDD sg13_lv_pmos w={2*unit_w} l={unit_l} ng=2
xswp1 NP ofst1_n s1 VDD sg13_lv_pmos w={2*switch_w} l={switch_l} ng=2
xswn1 NN ofst1_on s1 VDD sg13_lv_pmos w={2*switch_w} l={switch_l} ng=2
* 4 units
xsrc2 s2 IOFS VDD VDD sg13_lv_pmos w={4*unit_w} l={unit_l} ng=4
xswp2 NP ofst2_n s2 VDD sg13_lv_pmos w={4*switch_w} l={switch_l} ng=4
xswn2 NN ofst2_on s2 VDD sg13_lv_pmos w={4*switch_w} l={switch_l} ng=4
* 8 units
xsrc3 s3 IOFS VDD VDD sg13_lv_pmos w={8*unit_w} l={unit_l} ng=8
xswp3 NP ofst3_n s3 VDD sg13_lv_pmos w={8*switch_w} l={switch_l} ng=8
xswn3 NN ofst3_on s3 VDD sg13_lv_pmos w={8*switch_w} l={switch_l} ng=8
* 16 units
xsrc4 s4 IOFS VDD VDD sg13_lv_pmos w={16*unit_w} l={unit_l} ng=16
xswp4 NP ofst4_n s4 VDD sg13_lv_pmos w={16*switch_w} l={switch_l} ng=16
xswn4 NN ofst4_on s4 VDD sg13_lv_pmos w={16*switch_w} l={switch_l} ng=16

.ends offset_dac
