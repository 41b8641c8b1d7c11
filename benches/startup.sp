beige-driver start-up, supply ramped in 1 us at bias code 0 with the switches static, then a 1 uA reference step
.include netlist/beige_driver.spice
.include benches/load.spice

* supply ramp, reference mirror ramped with it
vdd vdd 0 pwl(0 0 1u {vdd})
vclkdd clkdd 0 {vdd}

* reference, a pmos mirror on its own supply stepped by 1 uA at 8 us, with the 10 pF that the pin allows at
* most, because the largest source capacitance settles slowest
vddref vddref 0 pwl(0 0 1u {vdd})
ireference ref 0 pwl(0 0 1u 50u 8u 50u 8.01u 51u)
xreference source ref vddref reference_mirror cout=10p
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
tran 1n 11u 0 2n uic
wrdata startup.dat i(vdd) i(vpin) v(xdut.vbp) v(iref)
.endc
.end
