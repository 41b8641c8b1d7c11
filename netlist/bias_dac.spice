.subckt bias_dac VDD VSS IREF BIAS3 BIAS2 BIAS1 BIAS0 IBIAS IOFS VM VMG

* one element carries 50 uA / 140 = 0.36 uA, a bias unit is 10 elements and an offset unit is 2
* l=4u for matching
.param element_w=0.5u element_l=4u
* 2u/4u a cascode element, in place of 1u/1u: weak inversion keeps the offset legs' cascodes saturated with
* IOFS at 0.31 V at ss_hot, and the longer channel cuts the pull of the drain voltage on the mirror VDS by a third
.param cascode_w=2u cascode_l=4u
* switch drop stays near 1 mV at every leg because its width scales with the leg
.param switch_w=0.5u switch_l=0.13u

* reference leg
* the mirror gate sits a level shift below IREF, so the reference cascode's drain (IREF) can sit
* in the middle of the IBIAS and IOFS levels and the cascode's drain-induced VGS shift is the same as the legs'
* 131 elements, in place of 140, because the gate diode carries 8 and the start-up sense sink 1
xcas_ref IREF vcas ref_s VSS sg13_lv_nmos w={131*cascode_w} l={cascode_l} ng=131
* always on, matches the leg switches
xsw_ref ref_s VDD ref_d VSS sg13_lv_nmos w={131*switch_w} l={switch_l} ng=131
xmir_ref ref_d VMG VSS VSS sg13_lv_nmos w={131*element_w} l={element_l} ng=131

* gate diode of 8 elements
* while the loop holds IREF, xcomp charges no faster than the shifter's standing current, so the diode carries
* 8 elements in place of 2; the start-up kick below covers the climb after power-up
* 2 plain elements conduct before vcas is up, so the gate never floats at power-up. Their larger VDS costs
* the legs 0.04 to 0.17% of their current
xdio_ref VM VM VSS VSS sg13_lv_nmos w={2*element_w} l={element_l} ng=2
* the other 6 sit under their own cascode and switch at the reference's VDS, so they cost the legs nothing
xcas_dio VM vcas dio_s VSS sg13_lv_nmos w={6*cascode_w} l={cascode_l} ng=6
xsw_dio dio_s VDD dio_d VSS sg13_lv_nmos w={6*switch_w} l={switch_l} ng=6
xmir_dio dio_d VM VSS VSS sg13_lv_nmos w={6*element_w} l={element_l} ng=6

* level shifter, wide so it runs in weak inversion, its well at its source
* four fingers of 14 um for the diode's fourfold current, in place of four of 16 um, because the cascoded
* elements carry a little less than plain ones, and this keeps IREF within 3 mV of its level with the 2-element diode
xls VM plevel IREF IREF sg13_lv_pmos w=56u l=1u ng=4
* start-up path: turns the elements on while plevel is still high, and takes under a third of the shifter's
* current once running, long and narrow for that, four fingers to keep its share
xstart IREF IREF VM VSS sg13_lv_nmos w=2u l=20u ng=4
* compensation, 10 pF from IREF to the mirror gate: it splits the pole at IREF from the one at the gate
* the diode's fourfold conductance needs twice the 5 pF that served 2 elements: 10 pF keeps 68 deg at worst,
* where 8 pF left 50 deg (a plain 8-element diode), both with 10 pF at the pin
* on the diode side, so that a bench opening VM from VMG breaks this path as well, bottom plate on VM
xcomp IREF VM cap_cmim w=81.6u l=81.6u

* start-up kick
* while IREF sits far below its level the shifter is off, and only the diode's 2.9 uA charges xcomp (about 0.26 V/us).
* The kick then draws charge through xcomp from the diode side and feeds IREF, and it stops once the
* shifter conducts again. It is off in operation, so the loop and its margins do not see it.
* two of the shifter's four fingers at its density: in operation they could carry half its current (0.7 to
* 1.5 uA, as xstart takes part of the diode's at ff), two to four times the element below, so sense falls
* only once IREF is about 30 to 40 mV below its level
xsense sense plevel IREF IREF sg13_lv_pmos w=28u l=1u ng=2
* one element of the reference, with its cascode and switch, so the reference still takes IREF in 140 elements
xcas_sense sense vcas sense_s VSS sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1
xsw_sense sense_s VDD sense_d VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
xmir_sense sense_d VMG VSS VSS sg13_lv_nmos w={element_w} l={element_l} ng=1
* an eighth of the vcas diode pulls kick up with about 0.4 uA; the wide pull-down holds it within 1 mV of VSS
* with sense at IREF, which is at least 0.49 V
xkick_up kick pbias VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
xkick_dn kick sense VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* the kick currents follow the mirror gate, the W/L of 40 elements from VM and of 120 into IREF; three times
* as much into IREF as out of VM also charges 10 pF at the pin, so VM and plevel hold during the kick
* and the threshold stays below the running level. Each sink sits under a short switch, which leaves
* a few nA at ff, 125 C (the kit's nmos at VGS = 0 leaks tens of nA/um there, so no sink is switched at its gate)
xpull_sw VM kick pull_d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpull pull_d VMG VSS VSS sg13_lv_nmos w=5u l=1u ng=1
xpush_sw push_g kick push_d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpush_n push_d VMG VSS VSS sg13_lv_nmos w=15u l=1u ng=1
xpush_dio push_g push_g VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
xpush IREF push_g VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1

* IREF level
* two pmos diodes less the shifter's VSG put IREF near VDD - VSGp, which follows the pmos diodes that set
* IBIAS and IOFS over process, supply and temperature
* at ss_cold the stack leaves the sink 0.08 V, so it carries less than its 1.1 uA there, which the level allows for
xmir_lvl plevel VMG VSS VSS sg13_lv_nmos w={3*element_w} l={element_l} ng=3
xpd_hi pmid pmid VDD VDD sg13_lv_pmos w=1.3u l=1u ng=1
xpd_lo plevel plevel pmid pmid sg13_lv_pmos w=1.3u l=1u ng=1

* cascode bias
* 6 elements give about 2.1 uA, no cascode here to avoid a zero-current state
xmir_vcas pbias VMG VSS VSS sg13_lv_nmos w={6*element_w} l={element_l} ng=6
* wide pmos diode and 1:1 copy, 16u/0.5u in place of 1u/2u: the gates of the 2u/4u cascodes load vcas heavily, and
* while the mirror gate overshoots at power-up the wide copy charges them within 0.2 us, where the narrow one took 1 us
xpd_vcas pbias pbias VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2
xpm_vcas vcas pbias VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2
* cascode copy at the legs' density, with their VGS and body effect, over a stacked device in triode whose VDS
* (0.13 V at -40 C to 0.20 V at 125 C) every mirror element then sees
xcopy_vcas vcas vcas vstack VSS sg13_lv_nmos w={6*cascode_w} l={cascode_l} ng=6
xstack_vcas vstack vcas VSS VSS sg13_lv_nmos w=1.7u l=4u ng=1

* bit buffers
* minimum-length inverters, static so no supply current
xinv0n bias0_n BIAS0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv0p bias0_n BIAS0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbuf0n bias0_on bias0_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuf0p bias0_on bias0_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv1n bias1_n BIAS1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1p bias1_n BIAS1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbuf1n bias1_on bias1_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuf1p bias1_on bias1_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv2n bias2_n BIAS2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2p bias2_n BIAS2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbuf2n bias2_on bias2_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuf2p bias2_on bias2_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinv3n bias3_n BIAS3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv3p bias3_n BIAS3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbuf3n bias3_on bias3_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuf3p bias3_on bias3_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* bias output, 13 fixed units plus 1, 2, 4 and 8, so code 8 gives 210 elements (75 uA)
* units of 10 elements in place of 8 give the core a quarter more current at every code, which the
* output stage spends on its recovery from the sampler's charge step
* 13 fixed units let ss trim near code 11 and ff near code 5, with room for mismatch on both sides
* a switched leg steers its current to VDD when off, so no leg node is left floating
* 13 units of 10 elements
xcas_bf IBIAS vcas bf_s VSS sg13_lv_nmos w={130*cascode_w} l={cascode_l} ng=130
xsw_bf bf_s VDD bf_d VSS sg13_lv_nmos w={130*switch_w} l={switch_l} ng=130
xmir_bf bf_d VMG VSS VSS sg13_lv_nmos w={130*element_w} l={element_l} ng=130
* 1 unit of 10 elements
xsw_b0 IBIAS bias0_on b0_c VSS sg13_lv_nmos w={10*switch_w} l={switch_l} ng=10
xdump_b0 VDD bias0_n b0_c VSS sg13_lv_nmos w={10*switch_w} l={switch_l} ng=10
xcas_b0 b0_c vcas b0_d VSS sg13_lv_nmos w={10*cascode_w} l={cascode_l} ng=10
xmir_b0 b0_d VMG VSS VSS sg13_lv_nmos w={10*element_w} l={element_l} ng=10
* 2 units of 10 elements
xsw_b1 IBIAS bias1_on b1_c VSS sg13_lv_nmos w={20*switch_w} l={switch_l} ng=20
xdump_b1 VDD bias1_n b1_c VSS sg13_lv_nmos w={20*switch_w} l={switch_l} ng=20
xcas_b1 b1_c vcas b1_d VSS sg13_lv_nmos w={20*cascode_w} l={cascode_l} ng=20
xmir_b1 b1_d VMG VSS VSS sg13_lv_nmos w={20*element_w} l={element_l} ng=20
* 4 units of 10 elements
xsw_b2 IBIAS bias2_on b2_c VSS sg13_lv_nmos w={40*switch_w} l={switch_l} ng=40
xdump_b2 VDD bias2_n b2_c VSS sg13_lv_nmos w={40*switch_w} l={switch_l} ng=40
xcas_b2 b2_c vcas b2_d VSS sg13_lv_nmos w={40*cascode_w} l={cascode_l} ng=40
xmir_b2 b2_d VMG VSS VSS sg13_lv_nmos w={40*element_w} l={element_l} ng=40
* 8 units of 10 elements
xsw_b3 IBIAS bias3_on b3_c VSS sg13_lv_nmos w={80*switch_w} l={switch_l} ng=80
xdump_b3 VDD bias3_n b3_c VSS sg13_lv_nmos w={80*switch_w} l={switch_l} ng=80
xcas_b3 b3_c vcas b3_d VSS sg13_lv_nmos w={80*cascode_w} l={cascode_l} ng=80
xmir_b3 b3_d VMG VSS VSS sg13_lv_nmos w={80*element_w} l={element_l} ng=80

* offset output, same legs at 2 elements a unit
* 20 units of 2 elements
xcas_of IOFS vcas of_s VSS sg13_lv_nmos w={40*cascode_w} l={cascode_l} ng=40
xsw_of of_s VDD of_d VSS sg13_lv_nmos w={40*switch_w} l={switch_l} ng=40
xmir_of of_d VMG VSS VSS sg13_lv_nmos w={40*element_w} l={element_l} ng=40
* 1 unit of 2 elements
xsw_o0 IOFS bias0_on o0_c VSS sg13_lv_nmos w={2*switch_w} l={switch_l} ng=2
xdump_o0 VDD bias0_n o0_c VSS sg13_lv_nmos w={2*switch_w} l={switch_l} ng=2
xcas_o0 o0_c vcas o0_d VSS sg13_lv_nmos w={2*cascode_w} l={cascode_l} ng=2
xmir_o0 o0_d VMG VSS VSS sg13_lv_nmos w={2*element_w} l={element_l} ng=2
* 2 units of 2 elements
xsw_o1 IOFS bias1_on o1_c VSS sg13_lv_nmos w={4*switch_w} l={switch_l} ng=4
xdump_o1 VDD bias1_n o1_c VSS sg13_lv_nmos w={4*switch_w} l={switch_l} ng=4
xcas_o1 o1_c vcas o1_d VSS sg13_lv_nmos w={4*cascode_w} l={cascode_l} ng=4
xmir_o1 o1_d VMG VSS VSS sg13_lv_nmos w={4*element_w} l={element_l} ng=4
* 4 units of 2 elements
xsw_o2 IOFS bias2_on o2_c VSS sg13_lv_nmos w={8*switch_w} l={switch_l} ng=8
xdump_o2 VDD bias2_n o2_c VSS sg13_lv_nmos w={8*switch_w} l={switch_l} ng=8
xcas_o2 o2_c vcas o2_d VSS sg13_lv_nmos w={8*cascode_w} l={cascode_l} ng=8
xmir_o2 o2_d VMG VSS VSS sg13_lv_nmos w={8*element_w} l={element_l} ng=8
* 8 units of 2 elements
xsw_o3 IOFS bias3_on o3_c VSS sg13_lv_nmos w={16*switch_w} l={switch_l} ng=16
xdump_o3 VDD bias3_n o3_c VSS sg13_lv_nmos w={16*switch_w} l={switch_l} ng=16
xcas_o3 o3_c vcas o3_d VSS sg13_lv_nmos w={16*cascode_w} l={cascode_l} ng=16
xmir_o3 o3_d VMG VSS VSS sg13_lv_nmos w={16*element_w} l={element_l} ng=16

.ends bias_dac
