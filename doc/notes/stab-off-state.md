# Hold nodes in the stab testbench

The stab deck gives each hold node a DC path of 1 GOhm to its output. With the sampling switches off, a hold node otherwise connects only to the off switch and the 1 pF capacitor, and its DC level is a balance of leakage currents that the solver has to find (review of the drawn core and the model, D9). The resistor belongs to the testbench load, not to the product, and holds the node at the output common mode, as a held sample would. Above 1 MHz it adds under 1 nS to OUT, and the loop measure still reads the M4 diode, the mirror gates and the injection source.

## Runs

At ss_cold the deck without the resistor reached all eight operating points through dynamic gmin stepping. The transient fallback that the review saw did not occur with the present bias DAC, but with the switches off the hold nodes settled at 89 mV against 351 mV at OUT. With the resistor they sit at 350.6 mV, 0.2 mV under OUT, and the log again shows no fallback.

Command `signoff sim signoff/beige_driver.toml stab --corner CORNER`, extracted core, worst case over codes 0 and 15 with the switches on and off.

| Corner | Deck | VBNC | Phase margin (deg) | Gain margin (dB) |
| --- | --- | --- | ---: | ---: |
| ss_cold | without the resistor | diode | 111.22 | 14.866 |
| ss_cold | with the resistor | diode | 111.22 | 14.866 |
| ss_cold | with the resistor | replica of G | 118.09 | 15.036 |
| ff_cold | with the resistor | replica of G | 109.31 | 12.302 |

At ss_cold with the diode VBNC, each of the four cases gave the same margins and crossover with and without the resistor, to the printed digit.
