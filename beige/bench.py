import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from beige import measure, spicerun
from beige.ngspice import Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = (ROOT / "signoff" / "beige_driver.limits.toml", ROOT / "signoff" / "beige_driver.toml")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = [KIT / "libs.tech/ngspice/osdi" / name
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BLOCKS = ("csf_core", "replica_bias", "bias_dac", "offset_dac")

VCMI = 0.25
AMPLITUDE = 0.15
SAMPLES = 256
TONE_BIN = 25
CLOCK = 1e-9
TONE = TONE_BIN / (SAMPLES * CLOCK)
SETTLE = 24e-9
EDGE = 50e-12
LEAD = 20e-12
HOLD_DELAY = 300e-12

# the tester trims at these conditions, whatever the corner
TRIM_TEMP = 27
TRIM_VDD = 1.2

# 1 GHz over 10 MHz gain of the typical die, drawn and extracted, at bias code 8
# (python3 -m beige.bench ratios --corner tt --extracted)
RATIO_TARGET = 0.9324
RATIO_TOLERANCE = 0.005
OFFSET_TOLERANCE_MV = 0.45


# netlist of one die

def simulator_options():
    return tomllib.loads(CONFIGURATIONS[1].read_text())["spice"]["options"]


def corner_settings(name):
    for path in CONFIGURATIONS:
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            if corner["name"] == name:
                return corner
    raise SystemExit(f"corner {name!r} is not in the sign-off configuration")


EXTRACTED = ROOT / "build" / "extracted"


def standalone_header(name, folder, source=ROOT / "netlist", overrides=None, extracted=False):
    corner = dict(corner_settings(name), **(overrides or {}))
    models = KIT / "libs.tech/ngspice/models"
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    text = "\n".join([
        f"* {name}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ""])
    path = Path(folder) / "header.spice"
    path.write_text(text)
    netlist = Path(folder) / "cells.spice"
    paths = {block: Path(source) / f"{block}.spice" for block in BLOCKS}
    if extracted:
        paths["csf_core"] = EXTRACTED / "csf_core.spice"
        if not paths["csf_core"].exists():
            raise SystemExit(f"{paths['csf_core']} is missing, run make extract first")
    netlist.write_text("".join(path.read_text() + "\n" for path in paths.values()))
    return path, netlist, float(corner["vdd"]), float(corner["temp"])


def die_deck(header, netlist, top=ROOT / "netlist/beige_driver.spice", load=ROOT / "benches/load.spice"):
    clock_low = CLOCK / 2 - EDGE
    return f"""beige-driver die
.include {header}
.include {netlist}
.include {top}
.include {load}
.include {STDCELL}
.option {simulator_options()}

vdd vdd 0 {{vdd}}
vclkdd clkdd 0 {{vdd}}
iref vdd iref 50u

vb3 b3 0 {{vdd}}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vo4 o4 0 0
vo3 o3 0 {{vdd}}
vo2 o2 0 {{vdd}}
vo1 o1 0 {{vdd}}
vo0 o0 0 {{vdd}}

vcm cm 0 {VCMI}
vip sp cm dc 0 ac 0.5 sin(0 {AMPLITUDE} {TONE})
vin sn cm dc 0 ac -0.5 sin(0 {-AMPLITUDE} {TONE})
rsp sp inp 50
rsn sn inn 50

xdut vdd 0 inp inn outp outn iref b3 b2 b1 b0 o4 o3 o2 o1 o0 beige_driver
xsp outp holdp clk clkdd 0 sampler
xsn outn holdn clk clkdd 0 sampler
vclk clk 0 dc {{vdd}} pulse({{vdd}} 0 {CLOCK / 2} {EDGE} {EDGE} {clock_low} {CLOCK})

* switch alone, driven at the output level
vswitch swin 0 dc 0.3 ac 1
xswitch swin swhold clkon clkdd 0 sampler
vclkon clkon 0 {{vdd}}
.end
"""


def held_loops_top(top, folder):
    # design runs only: the mirror gates are held at their own DC level, which opens both current loops
    text = Path(top).read_text()
    tied = "GP GP GN GN csf_core"
    if tied not in text:
        raise SystemExit(f"{top} does not tie the mirror gates as expected")
    text = text.replace(tied, "GP GMP GN GMN csf_core")
    text = text.replace(".ends beige_driver", "rholdp GP GMP 1g\ncholdp GMP VSS 1u\nrholdn GN GMN 1g\ncholdn GMN VSS 1u\n.ends beige_driver")
    path = Path(folder) / "beige_driver_held.spice"
    path.write_text(text)
    return path


class Die:
    def __init__(self, corner, folder, source=None, overrides=None, held=False, extracted=False):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        source = Path(source or ROOT / "netlist")
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        else:
            header, netlist, self.vdd, self.temp = standalone_header(corner, self.folder, source, overrides, extracted)
        self.corner_conditions = (self.temp, self.vdd)
        self.session = Session(osdi=OSDI)
        self.session.log_to(self.folder / "ngspice.log")
        load = source / "load.spice" if (source / "load.spice").exists() else ROOT / "benches/load.spice"
        top = held_loops_top(source / "beige_driver.spice", self.folder) if held else source / "beige_driver.spice"
        self.session.load(die_deck(header, netlist, top, load))
        self.bias_code = 8
        self.offset_code = 15
        self.codes = None
        self.lead = LEAD

    def prepare(self):
        if self.codes is None:
            return trim(self)
        self.set_bias(self.codes[0])
        self.set_offset(self.codes[1])
        print(f"bias_code = {self.codes[0]}")
        print(f"offset_code = {self.codes[1]}")
        return False

    def move(self, temp, vdd):
        self.session.set_temp(temp)
        self.temp = temp
        self.vdd = vdd
        for source in ("vdd", "vclkdd", "vclkon"):
            self.session.alter(source, vdd)
        self.session.command(f"alter @vclk[pulse] = [ {vdd} 0 {CLOCK / 2} {EDGE} {EDGE} {CLOCK / 2 - EDGE} {CLOCK} ]")
        self.session.alter("vclk", vdd)
        self.set_bias(self.bias_code)
        self.set_offset(self.offset_code)

    def set_bias(self, code):
        for bit in range(4):
            self.session.alter(f"vb{bit}", self.vdd if code >> bit & 1 else 0.0)
        self.bias_code = code

    def set_offset(self, code):
        for bit in range(5):
            self.session.alter(f"vo{bit}", self.vdd if code >> bit & 1 else 0.0)
        self.offset_code = code

    def gains(self):
        self.session.command("ac dec 1 10e6 1e9")
        freq = np.real(self.session.vector("frequency"))
        if freq.size != 3 or not np.allclose(freq[[0, -1]], [10e6, 1e9]):
            raise measure.MeasureError(f"gain points at {freq} Hz, expected 10 MHz and 1 GHz")
        gain = self.session.vector("v(outp)") - self.session.vector("v(outn)")
        return abs(gain[0]), abs(gain[-1])

    def ratio(self, code):
        self.set_bias(code)
        low, high = self.gains()
        return high / low

    def offset_mv(self, code=None):
        if code is not None:
            self.set_offset(code)
        low, _ = self.gains()
        self.session.command("op")
        output = self.session.vector("v(outp)")[0] - self.session.vector("v(outn)")[0]
        return 1e3 * output / low


# trim, as the tester does it at 27 C

def trim_bias(die, target=RATIO_TARGET):
    # binary search for the highest code whose ratio stays at or below the target, then the nearer
    # neighbour; a die whose ratio stays below the target at every code rails at 15, a fast one at 0
    code = 0
    for bit in (8, 4, 2, 1):
        if die.ratio(code | bit) <= target:
            code |= bit
    candidates = {code: die.ratio(code)}
    if code < 15:
        candidates[code + 1] = die.ratio(code + 1)
    best = min(candidates, key=lambda c: (abs(candidates[c] - target), c))
    die.set_bias(best)
    return best, candidates[best], abs(candidates[best] - target) > RATIO_TOLERANCE


def trim_offset(die):
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if die.offset_mv(code | bit) >= 0:
            code |= bit
    candidates = {code: die.offset_mv(code)}
    if code < 31:
        candidates[code + 1] = die.offset_mv(code + 1)
    best = min(candidates, key=lambda c: (abs(candidates[c]), c))
    die.set_offset(best)
    rail = best in (0, 31) and abs(candidates[best]) > OFFSET_TOLERANCE_MV
    return best, candidates[best], rail


def trim(die, target=RATIO_TARGET):
    die.move(TRIM_TEMP, TRIM_VDD)
    bias, ratio, bias_miss = trim_bias(die, target)
    offset, residual, offset_rail = trim_offset(die)
    die.move(*die.corner_conditions)
    print(f"trim_temp_c = {TRIM_TEMP}")
    print(f"trim_vdd_v = {TRIM_VDD}")
    print(f"bias_code = {bias}")
    print(f"gain_ratio = {ratio:.5f}")
    print(f"offset_code = {offset}")
    print(f"trim_residual_mv = {residual:.4f}")
    if bias_miss:
        place = " at a rail" if bias in (0, 15) else ""
        print(f"trim: bias code {bias}{place} leaves gain ratio {ratio:.4f} against {target}")
    if offset_rail:
        print(f"trim: offset code stopped at rail {offset} with {residual:.3f} mV left")
    return bias_miss or offset_rail


# benches

def bench_ac(die):
    die.prepare()
    die.session.command("op")
    common = 0.5 * (die.session.vector("v(outp)")[0] + die.session.vector("v(outn)")[0])
    die.session.command("ac dec 40 1e6 20e9")
    freq = np.real(die.session.vector("frequency"))
    gain = die.session.vector("v(outp)") - die.session.vector("v(outn)")
    bw, peaking = measure.bandwidth(freq, gain)
    print(f"bw_ghz = {bw / 1e9:.4f}")
    print(f"peaking_db = {peaking:.4f}")

    for label, level in (("switch_bw_ghz", common), ("switch_bw_peak_ghz", common + AMPLITUDE)):
        die.session.alter("vswitch", level)
        die.session.command("ac dec 40 1e7 1e11")
        freq = np.real(die.session.vector("frequency"))
        track, _ = measure.bandwidth(freq, die.session.vector("v(swhold)") / die.session.vector("v(swin)"))
        print(f"{label} = {track / 1e9:.4f}")
    print(f"output_common_mode_v = {common:.4f}")


def follower_nodes(die):
    # the schematic keeps the hierarchy, an extracted core is flat with x1/n written as x1_n
    die.session.command("op")
    names = {name.lower() for name in die.session.vectors()}
    for pattern in ("xdut.xcore.{}.x", "xdut.xcore.{}_x"):
        nodes = [pattern.format(half) for half in ("xp", "xn")]
        if all(node in names for node in nodes):
            return [f"v({node})" for node in nodes]
    raise measure.MeasureError("follower nodes X of the two halves not found in the netlist")


def bench_thd(die):
    lead = die.lead
    die.prepare()
    stop = SETTLE + (SAMPLES + 1) * CLOCK
    followers = follower_nodes(die)
    die.session.command("save v(outp) v(outn) v(holdp) v(holdn) v(xsp.gate) i(vdd) " + " ".join(followers))
    die.session.command(f"tran 5p {stop} 0 5p")
    time = np.real(die.session.vector("time"))
    gate = np.real(die.session.vector("v(xsp.gate)"))
    output = np.real(die.session.vector("v(outp)") - die.session.vector("v(outn)"))
    held = np.real(die.session.vector("v(holdp)") - die.session.vector("v(holdn)"))

    samples, instants = measure.sample_before_fall(time, output, time, gate, lead)
    keep = instants >= SETTLE
    samples, instants = samples[keep][:SAMPLES], instants[keep][:SAMPLES]
    if samples.size != SAMPLES:
        raise measure.MeasureError(f"{samples.size} samples after settling, expected {SAMPLES}")
    print(f"thd_dbc = {measure.thd_dbc(samples, TONE_BIN):.3f}")
    print(f"sinad_db = {measure.sinad_db(samples, TONE_BIN):.3f}")

    follower = np.real(die.session.vector(followers[0]) - die.session.vector(followers[1]))
    print(f"x_thd_dbc = {measure.thd_dbc(np.interp(instants, time, follower), TONE_BIN):.3f}")
    held_samples = np.interp(instants + lead + HOLD_DELAY, time, held)
    print(f"held_thd_dbc = {measure.thd_dbc(held_samples, TONE_BIN):.3f}")
    amplitude = np.sqrt(measure.coherent_spectrum(samples)[TONE_BIN] * 2)
    print(f"output_amplitude_v = {amplitude:.4f}")

    window = (time >= instants[0]) & (time <= instants[-1])
    current = -np.real(die.session.vector("i(vdd)"))
    power = die.vdd * np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    print(f"power_mw = {power * 1e3:.4f}")


def bench_noise(die):
    die.prepare()
    results = {}
    for label, node in (("out_uvrms", "v(holdp,holdn)"), ("out_node_uvrms", "v(outp,outn)")):
        die.session.command(f"noise {node} vip dec 20 1e6 1.2e9")
        die.session.command("setplot previous")
        freq = np.real(die.session.vector("frequency"))
        density = np.real(die.session.vector("onoise_spectrum"))
        results[label] = measure.integrated_noise(freq, density, 1e6, 1e9)
    for label, value in results.items():
        print(f"{label} = {value * 1e6:.3f}")

    # largest contributors across the capacitors, from ngspice's per-device totals
    die.session.command("noise v(holdp,holdn) vip dec 20 1e6 1e9 1")
    prefix = "onoise_total_"
    totals = {name.strip()[len(prefix):]: float(np.real(die.session.vector(name)[0]))
              for name in die.session.vectors() if name.startswith(prefix)}
    ranked = measure.noise_shares(totals)[:5]
    for rank, (device, share) in enumerate(ranked, 1):
        print(f"noise contributor {rank}: {device} {share:.1f}%")
        print(f"noise_top{rank}_pct = {share:.2f}")


def bench_offset(die):
    untrimmed = die.offset_mv(15)
    die.prepare()
    worst = []
    for temperature in (-40, 27, 125):
        die.session.set_temp(temperature)
        value = die.offset_mv()
        print(f"offset_{'m' if temperature < 0 else ''}{abs(temperature)}c_mv = {value:.4f}")
        worst.append(abs(value))
    print(f"untrimmed_mv = {untrimmed:.4f}")
    print(f"worst_mv = {measure.worst(worst, 'max')[1]:.4f}")


CORE_DEVICES = (("m1", "p"), ("m5a", "p"), ("m5b", "p"), ("m12", "p"), ("m14", "n"), ("m2", "n"),
                ("m3", "p"), ("m7", "p"), ("m8", "n"), ("m4", "n"), ("m9", "n"))


def operating_points(die, half="xp"):
    die.session.command("op")
    rows = []
    for name, kind in CORE_DEVICES:
        prefix = f"@n.xdut.xcore.{half}.x{name}.nsg13_lv_{kind}mos"
        value = {key: float(np.real(die.session.vector(f"{prefix}[{key}]")[0]))
                 for key in ("ids", "vds", "vdss", "gm")}
        rows.append((name.upper(), abs(value["ids"]), abs(value["vds"]), value["vdss"],
                     value["gm"] / abs(value["ids"])))
    return rows


def bench_op(die):
    die.prepare()
    for name, current, vds, vdsat, gm_id in operating_points(die):
        label = name.lower()
        print(f"{label}_ma = {current * 1e3:.4f}")
        print(f"{label}_margin_v = {vds - vdsat:.4f}")
        print(f"{label}_gm_id = {gm_id:.2f}")
    for label, node in (("x", "xdut.xcore.xp.x"), ("d2", "xdut.xcore.xp.d2"), ("g", "xdut.gp"),
                        ("n12", "xdut.np")):
        print(f"{label}_v = {np.real(die.session.vector(f'v({node})')[0]):.4f}")
    print(f"out_v = {np.real(die.session.vector('v(outp)')[0]):.4f}")
    print(f"supply_ma = {-np.real(die.session.vector('i(vdd)')[0]) * 1e3:.4f}")


def bench_ratio(die):
    code = die.codes[0] if die.codes else 8
    print(f"gain_ratio = {die.ratio(code):.5f}")


def bench_ratios(die):
    die.move(TRIM_TEMP, TRIM_VDD)
    values = [die.ratio(code) for code in range(16)]
    for code, value in enumerate(values):
        print(f"gain_ratio_code{code} = {value:.5f}")
    steps = np.diff(values)
    print(f"ratio_step_min = {steps.min():.5f}")
    print(f"ratio_step_max = {steps.max():.5f}")


def bench_steps(die):
    die.set_bias(die.codes[0] if die.codes else 8)
    values = [die.offset_mv(code) for code in range(32)]
    for code, value in enumerate(values):
        print(f"offset_code{code}_mv = {value:.4f}")
    steps = -np.diff(values)
    print(f"step_min_mv = {steps.min():.4f}")
    print(f"step_max_mv = {steps.max():.4f}")


BENCHES = {"ratio": bench_ratio, "ratios": bench_ratios, "steps": bench_steps, "ac": bench_ac, "thd": bench_thd, "noise": bench_noise, "offset": bench_offset, "op": bench_op}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beige.bench")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["trim"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--codes", type=int, nargs=2, metavar=("BIAS", "OFFSET"),
                        help="hold these codes instead of trimming, while designing")
    parser.add_argument("--target", type=float, default=RATIO_TARGET,
                        help="trim only: gain ratio that the bias search aims at")
    parser.add_argument("--netlist", help="folder of the block netlists, outside sign-off, while designing")
    parser.add_argument("--lead", type=float, default=LEAD,
                        help="thd only: seconds between the sample and the start of the gate's fall")
    parser.add_argument("--process", choices=["tt", "ss", "ff", "sf", "fs"],
                        help="outside sign-off: another process corner on the named corner's supply and temperature")
    parser.add_argument("--extracted", action="store_true",
                        help="outside sign-off: csf_core from build/extracted in place of its schematic")
    parser.add_argument("--held", action="store_true",
                        help="outside sign-off: mirror gates held at DC, which opens both current loops")
    parser.add_argument("--passives", choices=["typ", "bcs", "wcs"],
                        help="outside sign-off: another resistor and capacitor corner for the named corner")
    parser.add_argument("--temp", type=float, help="outside sign-off: another temperature for the named corner")
    parser.add_argument("--vdd", type=float, help="outside sign-off: another supply for the named corner")
    args = parser.parse_args(argv)
    folder = args.folder or str(ROOT / "build" / "bench" / f"{args.bench}_{args.corner}")
    try:
        overrides = {key: value for key, value in
                     (("process", args.process), ("temp", args.temp), ("vdd", args.vdd),
                      ("res", args.passives), ("cap", args.passives)) if value is not None}
        if (overrides or args.held or args.extracted) and os.environ.get("SIGNOFF_HEADER"):
            raise SystemExit("--process, --passives, --temp, --vdd, --held and --extracted are for runs outside sign-off")
        die = Die(args.corner, folder, args.netlist, overrides, args.held, args.extracted)
        die.codes = args.codes
        die.lead = args.lead
        if args.bench == "trim":
            return 1 if trim(die, args.target) else 0
        BENCHES[args.bench](die)
    except (SpiceError, measure.MeasureError) as error:
        print(f"error: {args.bench} at {args.corner}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
