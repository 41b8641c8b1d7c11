# Bias range for slow dies over mismatch

Mismatch moves the bias code as well as process does, and a slow die that mismatch trims low loses THD at ss_cold. With the bias search reading the buffer alone (design note "Bias trim that read the sampling capacitor"), 30 mismatch samples of an ss die trimmed to codes 11 to 15 (sigma 1.1 codes) on the old bias DAC of 20 fixed units and 5 elements a unit. Held at code 11, the extracted core read -56.87 dBc at ss_cold, only 0.87 dB inside the -56 dBc limit, and -58.31 dBc at the nominal code 14 (`python3 -m beige.bench thd --extracted --corner ss_cold --codes 11 16`, and 14). Between codes 11 and 15 THD improved by about 0.15 dB for each percent of bias current, while THD at X stayed near -68 dBc, so the output stage was short of current.

## Attempt 1: a stronger bias unit

Six elements a unit in place of five raise every core current by 1.2, and power at tt from 7.76 to 9.14 mW. The ss die still trimmed to code 14, because the target rises with the typical die, and the code-11 die read -59.31 dBc at ss_cold and -60.11 dBc at ss_hot. THD at X at ss_cold, code 14, fell from -68.2 to -63.2 dBc, which shows that M5 is nearing triode at the positive peak of X, so the current was not raised further.

## Attempt 2: room above the slow die

With VBNC made a replica of G (design note "VBNC that tracks G"), the ss die's ratio fell a little and it trimmed to code 15, on the rail, where mismatch could only push it lower. The bias DAC now has 13 fixed units plus 1, 2, 4 and 8, each unit 8 elements of 0.36 uA. Code 8 gives the same 168 elements as attempt 1, so the typical die and power are unchanged, and each code is 4.8% of the nominal current instead of 3.6%. The process corners trim to ss 13, fs 9, tt 8, sf 7 and ff 4.

## Result

`signoff sim signoff/beige_driver.toml offset --corner ss_cold --samples 60 -j 7` trims 60 mismatch samples of an ss die at 27 C and 1.2 V and prints their codes. The project's own 30 seeds take codes 11 to 14 (one at 11, eleven at 12, twelve at 13, six at 14), and the 30 held-out seeds 31 to 60 take 11 to 15. The code sigma over the 60 is 0.95 codes, and none prints a "trim:" line.

Held at the lowest code, 11, the extracted core reads -59.28 dBc at ss_cold and -60.27 dBc at ss_hot (`python3 -m beige.bench thd --extracted --corner ss_cold --codes 11 16`, and `--corner ss_hot`), 3.3 dB inside the limit at ss_cold.
