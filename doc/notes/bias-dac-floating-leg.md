# Floating node in a switched-off bias DAC leg

With process fs at code 0, and on one mismatch sample of the offset row at tt, ngspice reported a singular matrix at the node between the cascode and the switch of a switched-off bias_dac leg (xdut.xbias.b0_s, xdut.xbias.o2_s). The switch sat below the cascode, so with the leg off that node connected only to the source of a cascode that carried no current, and nothing set its voltage. The bench treats the warning as a failed run.

A shunt option of 1 TOhm on every node did not remove the warning. The fix is in the circuit: each switched leg now keeps its mirror and cascode on and steers the current either to the output or to VDD through a second switch driven by the inverted bit, so every leg node has a defined voltage and the reference mirror sees a constant load. The DAC tests (`pytest tests/test_dacs.py`) pass with the same code currents.
