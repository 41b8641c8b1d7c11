import argparse
import os
import sys

from beige import measure
from beige.benches import (bench_ac, bench_noise, bench_offset, bench_op, bench_ratio, bench_ratios, bench_steps,
                           bench_thd, bench_thd_nodes, bench_worker_check)
from beige.die import AMPLITUDE, LEAD, ROOT, SAMPLES, TONE_BIN, VCMI, Die
from beige.modelbench import bench_model
from beige.modelfit import bench_model_fit
from beige.ngspice import SpiceError
from beige.trim import trim

BENCHES = {"ratio": bench_ratio, "ratios": bench_ratios, "steps": bench_steps, "ac": bench_ac, "thd": bench_thd,
           "noise": bench_noise, "offset": bench_offset, "op": bench_op, "model_fit": bench_model_fit,
           "model": bench_model, "thd_nodes": bench_thd_nodes,
           "worker_check": bench_worker_check}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beige.bench")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["trim"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--codes", type=int, nargs=2, metavar=("BIAS", "OFFSET"),
                        help="hold these codes instead of trimming, while designing")
    parser.add_argument("--target", type=float,
                        help="trim only: gain ratio that the bias search aims at, in place of the netlist's own")
    parser.add_argument("--netlist", help="folder of the block netlists, outside sign-off, while designing")
    parser.add_argument("--lead", type=float, default=LEAD,
                        help="thd only: seconds between the sample and the start of the gate's fall")
    parser.add_argument("--tone-bin", type=int, default=TONE_BIN,
                        help="thd and thd_nodes only, outside sign-off: odd tone bin of the 256-sample record")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE,
                        help="thd and thd_nodes only, outside sign-off: tone amplitude on each input, volts")
    parser.add_argument("--process", choices=["tt", "ss", "ff", "sf", "fs"],
                        help="outside sign-off: another process corner on the named corner's supply and temperature")
    parser.add_argument("--extracted", action="store_true",
                        help="outside sign-off: csf_core as extracted, fingers merged (build/merged), in place of its schematic")
    parser.add_argument("--held", action="store_true",
                        help="outside sign-off: mirror gates held at DC, which opens both current loops")
    parser.add_argument("--passives", choices=["typ", "bcs", "wcs"],
                        help="outside sign-off: another resistor and capacitor corner for the named corner")
    parser.add_argument("--source-ohm", type=float,
                        help="outside sign-off: resistance of each input's source in place of 50 ohm")
    parser.add_argument("--temp", type=float, help="outside sign-off: another temperature for the named corner")
    parser.add_argument("--vdd", type=float, help="outside sign-off: another supply for the named corner")
    args = parser.parse_args(argv)
    folder = args.folder or str(ROOT / "build" / "bench" / f"{args.bench}_{args.corner}")
    try:
        overrides = {key: value for key, value in
                     (("process", args.process), ("temp", args.temp), ("vdd", args.vdd),
                      ("res", args.passives), ("cap", args.passives)) if value is not None}
        signal = (args.tone_bin, args.amplitude) != (TONE_BIN, AMPLITUDE)
        design = args.held or args.extracted or signal or args.source_ohm is not None
        if (overrides or design) and os.environ.get("SIGNOFF_HEADER"):
            raise SystemExit("--process, --passives, --temp, --vdd, --held, --extracted, --tone-bin, --amplitude "
                             "and --source-ohm are for runs outside sign-off")
        if signal and args.bench not in ("thd", "thd_nodes"):
            raise SystemExit("--tone-bin and --amplitude apply to the thd and thd_nodes benches only")
        if args.source_ohm is not None and not args.source_ohm > 0:
            raise SystemExit(f"--source-ohm {args.source_ohm} must be positive")
        if args.tone_bin % 2 == 0 or not 0 < args.tone_bin < SAMPLES // 2:
            raise SystemExit(f"--tone-bin {args.tone_bin} must be odd and inside 1..{SAMPLES // 2 - 1}")
        if not 0 < args.amplitude <= VCMI:
            raise SystemExit(f"--amplitude {args.amplitude} V must be positive and at most the input common mode")
        die = Die(args.corner, folder, args.netlist, overrides, args.held, args.extracted,
                  probes=args.bench in ("model_fit", "model", "worker_check"))
        die.codes = args.codes
        die.lead = args.lead
        die.tone_bin = args.tone_bin
        die.amplitude = args.amplitude
        if args.source_ohm is not None:
            for resistor in ("rsp", "rsn"):
                die.session.command(f"alter {resistor} = {args.source_ohm}")
        if args.bench == "trim":
            return 1 if trim(die, args.target) else 0
        BENCHES[args.bench](die)
    except (SpiceError, measure.MeasureError) as error:
        print(f"error: {args.bench} at {args.corner}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
