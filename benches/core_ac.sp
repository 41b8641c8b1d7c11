beige-driver bandwidth with the drawn csf_core, bias code 8, offset code 15, switches on
.include netlist/beige_driver.spice
.include netlist/replica_bias.spice
.include netlist/bias_dac.spice
.include netlist/offset_dac.spice
.include benches/load.spice

* supplies
vdd vdd 0 {vdd}
vclkdd clkdd 0 {vdd}

* reference, a pmos mirror on its own supply with 3 pF at the pin
vddref vddref 0 {vdd}
ireference ref 0 50u
xreference iref ref vddref reference_mirror

* bias code 8
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* offset code 15
vo4 o4 0 0
vo3 o3 0 {vdd}
vo2 o2 0 {vdd}
vo1 o1 0 {vdd}
vo0 o0 0 {vdd}

* differential drive from 50 ohm at the common mode
vsp sp 0 dc 0.25 ac 0.5
vsn sn 0 dc 0.25 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

xdut vdd 0 inp inn outp outn iref b3 b2 b1 b0 o4 o3 o2 o1 o0 beige_driver

* sampling loads, switches on
xsp outp holdp clk clkdd 0 sampler
xsn outn holdn clk clkdd 0 sampler
vclk clk 0 {vdd}

.control
ac dec 40 1e6 20e9
let gain = db(v(outp) - v(outn))
meas ac gain_ref find gain at=10e6
let edge = gain_ref - 3
meas ac bw when gain=$&edge fall=1
let core_bw_ghz = bw / 1e9
print core_bw_ghz
.endc
.end
