# Slow NMOS with fast PMOS

OUT sits at VCMI + VSG1 - VGS2, so a die with slow NMOS and fast PMOS lowers it, and none of the four locked corners moves the two types apart. An operating point at process sf with bias code 15 gave OUT = 0.286 V and only 0.089 V between M9's VDS and its Vdsat at 125 C and 1.14 V, less than the 0.115 V peak of OUT. The thd bench there, trimmed, read -57.3 dBc, so the row still holds, with 1.3 dB to spare (runs with `python3 -m beige.bench thd --corner ss_hot --process sf`).

The case stays covered: the project's configuration adds the corner sf_hot (sf, 1.14 V, 125 C), so every row is checked there in each sign-off run.
