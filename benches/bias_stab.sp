beige-driver bias reference loop stability, broken between the reference mirror diode and the mirror gates
.include netlist/beige_driver.spice
.include benches/load.spice

* supplies
vdd vdd 0 {vdd}
vclkdd clkdd 0 {vdd}

* reference sources, one connected at a time
iideal vdd iref 0
vddref vddref 0 {vdd}
ireference ref 0 50u
xsource source ref vddref reference_mirror
rlink source iref 1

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

vcm cm 0 0.25
rsp cm inp 50
rsn cm inn 50

* the blocks of beige_driver, the bias dac opened at its mirror gates
xbias vdd 0 iref b3 b2 b1 b0 vbp iofs vm vmg bias_dac
vinj vmg vm dc 0 ac 0
iinj 0 vmg dc 0 ac 0
xreplica vdd 0 vbp vbp1 vcasp vbnc replica_bias
xoffset vdd 0 iofs o4 o3 o2 o1 o0 np nn offset_dac
xcore vdd 0 inp inn outp outn vbp vbp1 vcasp vbnc np nn gp gp gn gn csf_core

xcvbp vbp 0 cparasitic c=40f
xcvb1 vbp1 0 cparasitic c=40f
xccas vcasp 0 cparasitic c=40f
xcnc vbnc 0 cparasitic c=40f
xcofs iofs 0 cparasitic c=20f
xcnp np 0 cparasitic c=20f
xcnn nn 0 cparasitic c=20f

xsp outp holdp clk clkdd 0 sampler
xsn outn holdn clk clkdd 0 sampler
vclk clk 0 {vdd}
rholdp outp holdp 1g
rholdn outn holdn 1g

.control
let supply = @vdd[dc]
* each source and code its own pair of runs and files
foreach code 0 15
  if $code = 15
    alter vb3 dc = $&supply
    alter vb2 dc = $&supply
    alter vb1 dc = $&supply
    alter vb0 dc = $&supply
  end
  foreach source ideal mirror0 mirror3 mirror10
    * the unused source is left open, the mirror through 1 TOhm
    strcmp ideal $source ideal
    if $ideal = 0
      alter iideal dc = 50u
      alter rlink = 1e12
    else
      alter iideal dc = 0
      alter rlink = 1
    end
    foreach capacitance 0 3 10
      strcmp chosen $source mirror$capacitance
      if $chosen = 0
        let farads = $capacitance * 1e-12
        alter @c.xsource.cout[capacitance] = $&farads
      end
    end
    op
    let iref_v = v(iref)
    print iref_v
    if $ideal <> 0
      let source_headroom_v = @n.xsource.xout.nsg13_lv_pmos[vds] - @n.xsource.xout.nsg13_lv_pmos[vdss]
      print source_headroom_v
    end
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 20 10 10e9
    wrdata bias_stab_{$source}_code{$code}_voltage.dat v(vm) v(vmg)
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 20 10 10e9
    wrdata bias_stab_{$source}_code{$code}_current.dat i(vinj)
  end
end
.endc
.end
