beige-driver loop stability, positive half broken between the M4 diode and the M9 and M14 gates
.include netlist/beige_driver.spice
.include benches/load.spice

* supplies
vdd vdd 0 {vdd}
vclkdd clkdd 0 {vdd}

* reference, a pmos mirror on its own supply with 3 pF at the pin
vddref vddref 0 {vdd}
ireference ref 0 50u
xreference iref ref vddref reference_mirror

* codes, offset at mid scale
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vo4 o4 0 0
vo3 o3 0 {vdd}
vo2 o2 0 {vdd}
vo1 o1 0 {vdd}
vo0 o0 0 {vdd}

* inputs at the common mode through the source resistance
vcm cm 0 0.25
rsp cm inp 50
rsn cm inn 50

* the blocks of beige_driver, with the positive half opened at its mirror gate
xbias vdd 0 iref b3 b2 b1 b0 vbp iofs vm vm bias_dac
xreplica vdd 0 vbp vbp1 vcasp vbnc replica_bias
xoffset vdd 0 iofs o4 o3 o2 o1 o0 np nn offset_dac
xcore vdd 0 inp inn outp outn vbp vbp1 vcasp vbnc np nn gp gmp gn gn csf_core
vinj gmp gp dc 0 ac 0
iinj 0 gmp dc 0 ac 0

* wire loads of beige_driver between the blocks
xcvbp vbp 0 cparasitic c=40f
xcvb1 vbp1 0 cparasitic c=40f
xccas vcasp 0 cparasitic c=40f
xcnc vbnc 0 cparasitic c=40f
xcofs iofs 0 cparasitic c=20f
xcnp np 0 cparasitic c=20f
xcnn nn 0 cparasitic c=20f

* sampling loads
xsp outp holdp clk clkdd 0 sampler
xsn outn holdn clk clkdd 0 sampler
vclk clk 0 {vdd}
* with the switches off only leakage sets the hold nodes, so 1 GOhm to each output holds them at the
* output common mode as a held sample would. Above 1 MHz it adds under 1 nS to OUT.
rholdp outp holdp 1g
rholdn outn holdn 1g

.control
let supply = @vdd[dc]
* each case its own pair of runs and files, so no value carries over
foreach code 0 15
  if $code = 15
    alter vb3 dc = $&supply
    alter vb2 dc = $&supply
    alter vb1 dc = $&supply
    alter vb0 dc = $&supply
  end
  foreach switch 1 0
    let gate = $switch * supply
    alter vclk dc = $&gate
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 40 1e6 200e9
    wrdata stab_code{$code}_switch{$switch}_voltage.dat v(gp) v(gmp)
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 1e6 200e9
    wrdata stab_code{$code}_switch{$switch}_current.dat i(vinj)
  end
end
.endc
.end
