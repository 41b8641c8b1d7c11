* one half: G is the M4 diode, GM the gates of M9 and M14, tied one level up so the loop bench can open them
.subckt csf_loop VDD VSS IN OUT VBP VBP1 VCASP VBNC N12 G GM

* input follower, well at its own source. 800 um keeps VSG1 low enough for M5 at the X peak at ss_cold,
* and L=0.2 cuts the kit's dL draw, whose VT part the 27 C trim cannot follow over temperature
xm1 VSS IN X X sg13_lv_pmos w=800u l=0.2u ng=160
* fixed part, 12:1 in fingers to the VBP1 diode, so it keeps its current while the bias units grew by a
* quarter, and 1.2 times wider for a lower Vdsat at the X peak at ss_cold
xm5a X VBP1 VDD VDD sg13_lv_pmos w=360u l=0.3u ng=72
* loop part, 1:1 with M12 so M12 and M14 noise reaches X unscaled; L=0.3 for the offset drift after trim
xm5b X N12 VDD VDD sg13_lv_pmos w=200u l=0.3u ng=40
xm12 N12 N12 VDD VDD sg13_lv_pmos w=200u l=0.3u ng=40
* negative-loop tap, 1:1 with M4 (I14 = I7)
xm14 N12 GM VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18

* second follower, gm/ID 20: a low VGS2 lifts OUT's trough clear of M9's Vdsat. L=0.25 and a quarter more
* current for the fT that recovers from the sampler's charge step within the track phase (L=0.5 lost
* 12 dB at ss_cold)
xm2 D2 X OUT VSS sg13_lv_nmos w=600u l=0.25u ng=120
* D2 source, 100:4 in fingers to the VBP diode; L=0.3, because at 0.13 its dL draw set a tenth of the
* offset drift after trim
xm3 D2 VBP VDD VDD sg13_lv_pmos w=500u l=0.3u ng=100

* common-gate sensor, bulk at VDD because a well at D2 doubles the D2 capacitance
xm7 G VCASP D2 VDD sg13_lv_pmos w=150u l=0.13u ng=30
* cascode twice the mirror width, so its vdsat is near the weak-inversion floor
xm8 G VBNC S4 VSS sg13_lv_nmos w=180u l=0.13u ng=36
* wide-swing mirror 2:3 (K = 1.5) at minimum length: the higher VT lifts G by 85 mV,
* which gives M4 and M8 room to stay saturated at sf_hot
xm4 S4 G VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18
* output of the mirror, no cascode
xm9 OUT GM VSS VSS sg13_lv_nmos w=135u l=0.13u ng=27

.ends csf_loop

.subckt csf_core VDD VSS INP INN OUTP OUTN VBP VBP1 VCASP VBNC NP NN GP GMP GN GMN
xp VDD VSS INP OUTP VBP VBP1 VCASP VBNC NP GP GMP csf_loop
xn VDD VSS INN OUTN VBP VBP1 VCASP VBNC NN GN GMN csf_loop
.ends csf_core
