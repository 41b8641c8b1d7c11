# Bench slips found while bringing up the measurements

- `ac lin 2 10e6 1e9` returned a single point in ngspice 45. The trim now runs `ac dec 1 10e6 1e9` and checks that the first and last points are 10 MHz and 1 GHz.
- The noise sweep ended at 999999999.99 Hz, so the 1 MHz to 1 GHz integral was refused as outside the data. The sweep now runs to 1.2 GHz and the integral stops at 1 GHz by interpolation.
- A stab deck that compared `$switch` against the words on and off was read by ngspice as vector names and failed. The cases are numbered instead.
- The stab deck's operating point at ss_cold needed ngspice's transient fallback once the code was set to 15, which sign-off reports as a possibly unsettled node. `itl1=1000` in the simulator options lets the plain operating point converge (500 was enough before the inter-block wire loads were added).
- The model bench could not read `v(iref)` at the operating point after its clocked run. The run's `save` list outlives the analysis, so every later analysis kept only the saved vectors. Each run that saves a list now ends with `delete all`, and the bench reads the operating-point values by their plain names.

## Datasheet parts refused when none was named

`make datasheet` stopped at every model and core task, because each task starts `python -m beige.datasheet --measure ...` with no part named, and the argparse of the Python 3.11 in build/venv checks the empty part list against the allowed parts and refuses it ("invalid choice: []"). The argparse of /usr/bin/python3 (3.13) accepts the same call. The parts are now checked after parsing, in `parse_arguments`, and tests cover an empty list, an unknown part, an unknown model corner and zero jobs.

## Fault patch left behind by a renamed node

When bias_dac brought its mirror gate out as the ports VM and VMG, the planted fault tests/faults/fixed_leg_elements.patch still quoted the fixed leg's line with the old node name vmirror, so it no longer applied and its fault would have failed to run in sign-off. `git apply --check` on every patch in tests/faults showed it before any CI run. The patch was made again from the renamed line, keeping its description, and with it applied `signoff sim signoff/beige_driver.toml startup --corner ss_cold` reads 0.78 mA against the 2 mA of the start-up current row. Every patch in tests/faults is checked with `git apply --check` after a netlist edit.

## Trim target ignored by the thd bench

While the faster output stage was sized, `python3 -m beige.bench thd --target T` trimmed to the netlist's own target and printed it, because `--target` applies to the trim bench alone. The first candidate runs were therefore trimmed to the landed circuit's target, not their own, and were stopped before they finished. Candidates are now trimmed with `python3 -m beige.bench trim --target T` and run with `thd --codes B O`, which the design note "The faster output stage" records for every candidate.

## Datasheet tables without a core sign-off run

`signoff run signoff/csf_core.toml --only drc,lvs`, run in the work tree to check a candidate layout, empties build/signoff/csf_core, so the following `make datasheet` made every curve and then stopped at its tables part ("build/signoff/csf_core/spec/values.csv is missing"). The tables were generated afterwards by `python3 -m beige.datasheet tables` from the CI run's build/signoff, copied into the work tree. The CI run's build/signoff is copied in after any such check, and the datasheet is made from it then.
