.subckt beige_driver VDD VSS INP INN OUTP OUTN IREF BIAS3 BIAS2 BIAS1 BIAS0 OFST4 OFST3 OFST2 OFST1 OFST0
* reference mirror gate tied here, the reference loop bench opens it
xbias VDD VSS IREF BIAS3 BIAS2 BIAS1 BIAS0 VBP IOFS VM VM bias_dac
xreplica VDD VSS VBP VBP1 VCASP VBNC replica_bias
xoffset VDD VSS IOFS OFST4 OFST3 OFST2 OFST1 OFST0 NP NN offset_dac
* mirror diode and mirror gates tied here, the loop bench opens them
xcore VDD VSS INP INN OUTP OUTN VBP VBP1 VCASP VBNC NP NN GP GP GN GN csf_core

* estimated wire loads between the blocks
xcvbp VBP VSS cparasitic c=40f
xcvb1 VBP1 VSS cparasitic c=40f
xccas VCASP VSS cparasitic c=40f
xcnc VBNC VSS cparasitic c=40f
xcofs IOFS VSS cparasitic c=20f
xcnp NP VSS cparasitic c=20f
xcnn NN VSS cparasitic c=20f
.ends beige_driver
