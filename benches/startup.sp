beige-driver start-up, supply ramped in 1 us at bias code 0 with the switches static, then a 1 uA reference step; four more starts
.include netlist/beige_driver.spice
.include benches/load.spice

* each start sets these two, the reference's delay after the supply and the source that feeds IREF
.param reference_delay=0 mirror_on=1
* the supply's high end and the hot end, where the reference loop starts slowest, at the corner's own process
.param vdd_high=1.32 temp_hot=125
* the control section reads them as source values, because it cannot read a .param
vhigh high 0 {vdd_high}
vhot hot 0 {temp_hot}

* supply ramp
vdd vdd 0 pwl(0 0 1u {vdd})
vclkdd clkdd 0 {vdd}

* reference, a pmos mirror on its own supply with the 10 pF that the pin allows at most, or an ideal source with
* 10 pF to ground, stepped by 1 uA 7 us after it arrives
vddref vddref 0 pwl(0 0 {reference_delay+1p} 0 {reference_delay+1u} {vdd})
ireference ref 0 pwl(0 0 {reference_delay+1p} 0 {reference_delay+1u} {50u*mirror_on} {reference_delay+8u} {50u*mirror_on}
+ {reference_delay+8.01u} {51u*mirror_on})
xreference source ref vddref reference_mirror cout={10p*mirror_on+1e-18}
iideal vddref source pwl(0 0 {reference_delay+1p} 0 {reference_delay+1u} {50u*(1-mirror_on)}
+ {reference_delay+8u} {50u*(1-mirror_on)} {reference_delay+8.01u} {51u*(1-mirror_on)})
cideal source 0 {10p*(1-mirror_on)+1e-18}
vpin source iref 0

* lowest bias code, offset at mid scale, pins follow the supply
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vo4 o4 0 0
ro3 o3 vdd 1k
ro2 o2 vdd 1k
ro1 o1 vdd 1k
ro0 o0 vdd 1k

vcm cm 0 0.25
rsp cm inp 50
rsn cm inn 50
xdut vdd 0 inp inn outp outn iref b3 b2 b1 b0 o4 o3 o2 o1 o0 beige_driver
xsp outp holdp clk clkdd 0 sampler
xsn outn holdn clk clkdd 0 sampler
vclk clk 0 {vdd}

.control
* uic keeps every node at zero at the start, as after power-up
* nominal start and the reference step at 8 us
tran 1n 11u 0 2n uic
wrdata startup.dat i(vdd) i(vpin) v(xdut.vbp) v(iref)

* the reference arriving 4 us after the supply, its step beyond the record
alterparam reference_delay=4u
reset
tran 1n 8.5u 0 2n uic
wrdata startup_late.dat i(vdd) i(vpin) v(xdut.vbp) v(iref)

* an ideal source with 10 pF at the pin
alterparam reference_delay=0
alterparam mirror_on=0
reset
tran 1n 5u 0 2n uic
wrdata startup_ideal.dat i(vdd) i(vpin) v(xdut.vbp) v(iref)

* 1.32 V and 125 C from both sources; reset restores the corner's temperature, so it is set after each reset,
* from shell variables, because a vector is lost once the next run's plot is current
let high = @vhigh[dc]
let hot = @vhot[dc]
set vdd_high = $&high
set temp_hot = $&hot
alterparam vdd=$vdd_high
reset
option temp=$temp_hot
tran 1n 5u 0 2n uic
wrdata startup_hot_ideal.dat i(vdd) i(vpin) v(xdut.vbp) v(iref)
alterparam mirror_on=1
reset
option temp=$temp_hot
tran 1n 5u 0 2n uic
wrdata startup_hot.dat i(vdd) i(vpin) v(xdut.vbp) v(iref)
.endc
.end
