import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic, process_time

import numpy as np

from beige import measure, spicerun
from beige import model as beige_model
from beige.ngspice import Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = (ROOT / "signoff" / "beige_driver.limits.toml", ROOT / "signoff" / "beige_driver.toml")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = [KIT / "libs.tech/ngspice/osdi" / name
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BLOCKS = ("csf_core", "replica_bias", "bias_dac", "offset_dac")

VCMI = 0.25
IREF = 50e-6
AMPLITUDE = 0.15
SAMPLES = 256
TONE_BIN = 25
CLOCK = 1e-9
TONE = TONE_BIN / (SAMPLES * CLOCK)
SETTLE = 24e-9
EDGE = 50e-12
LEAD = 20e-12
HOLD_DELAY = 300e-12
TRAN_STEP = 5e-12

# the tester trims at these conditions, whatever the corner
TRIM_TEMP = 27
TRIM_VDD = 1.2

# 1 GHz over 10 MHz gain of the typical die at bias code 8 with the samplers in hold, and about half a
# code step there, measured on each netlist that is simulated
# (python3 -m beige.bench ratios --corner tt, with and without --extracted)
RATIO_TARGETS = {"extracted": (0.98585, 0.0014), "schematic": (1.00056, 0.0008)}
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


# the extracted core as the sign-off benches simulate it, fingers merged with m
EXTRACTED = ROOT / "build" / "merged"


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


def netlist_kind(text):
    """Schematic or extracted, from the cells netlist: only the schematic keeps the half circuit csf_loop."""
    if not re.search(r"^\s*\.subckt\s+csf_core\b", text, re.MULTILINE | re.IGNORECASE):
        raise SystemExit("the cells netlist has no csf_core")
    return "schematic" if re.search(r"^\s*\.subckt\s+csf_loop\b", text, re.MULTILINE | re.IGNORECASE) else "extracted"


DUT = "xdut vdd 0 inp inn outp outn iref b3 b2 b1 b0 o4 o3 o2 o1 o0 beige_driver"


# current drawn out of each output, zero except in the model fit's own runs; with the samplers off only
# leakage would set the hold nodes, so 1 GOhm ties each to its output (under 1 nS above 1 MHz). The
# samplers hang from OUT through 0 V sources, which read the current that they draw.
PROBES = """
iprobep outp 0 dc 0 ac 0 sin(0 0 1e8)
iproben outn 0 dc 0 ac 0 sin(0 0 1e8)
rprobep outp holdp 1g
rproben outn holdn 1g
vsensep outp outps 0
vsensen outn outns 0
"""


def die_deck(header, netlist, top=ROOT / "netlist/beige_driver.spice", load=ROOT / "benches/load.spice",
             dut=DUT, title="beige-driver die", probes=False):
    clock_low = CLOCK / 2 - EDGE
    cells = f".include {netlist}\n.include {top}" if netlist else f".include {top}"
    return f"""{title}
.include {header}
{cells}
.include {load}
.include {STDCELL}
.option {simulator_options()}

vdd vdd 0 {{vdd}}
vclkdd clkdd 0 {{vdd}}

* reference, a pmos mirror on its own supply with 3 pF at the pin
vddref vddref 0 {{vdd}}
ireference ref 0 {IREF}
xreference iref ref vddref reference_mirror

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

{dut}
xsp {"outps" if probes else "outp"} holdp clk clkdd 0 sampler
xsn {"outns" if probes else "outn"} holdn clk clkdd 0 sampler
vclk clk 0 dc {{vdd}} pulse({{vdd}} 0 {CLOCK / 2} {EDGE} {EDGE} {clock_low} {CLOCK})

* switch alone, driven at the output level
vswitch swin 0 dc 0.3 ac 1
xswitch swin swhold clkon clkdd 0 sampler
vclkon clkon 0 {{vdd}}
{PROBES if probes else ""}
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


def set_supply(session, vdd):
    """Supply, reference mirror, switch drivers and sample clock of the loaded deck at vdd."""
    for source in ("vdd", "vddref", "vclkdd", "vclkon"):
        session.alter(source, vdd)
    session.command(f"alter @vclk[pulse] = [ {vdd} 0 {CLOCK / 2} {EDGE} {EDGE} {CLOCK / 2 - EDGE} {CLOCK} ]")
    session.alter("vclk", vdd)


def set_code(session, vdd, prefix, bits, code):
    for bit in range(bits):
        session.alter(f"{prefix}{bit}", vdd if code >> bit & 1 else 0.0)


def set_tone(session, amplitude, frequency):
    """The input tone, amplitude in volts on each side."""
    session.command(f"alter @vip[sin] = [ 0 {amplitude} {frequency} ]")
    session.command(f"alter @vin[sin] = [ 0 {-amplitude} {frequency} ]")


class Die:
    def __init__(self, corner, folder, source=None, overrides=None, held=False, extracted=False, probes=False):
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
        self.corner_name = corner
        self.load = source / "load.spice" if (source / "load.spice").exists() else ROOT / "benches/load.spice"
        top = held_loops_top(source / "beige_driver.spice", self.folder) if held else source / "beige_driver.spice"
        self.header, self.netlist_path, self.top = Path(header), Path(netlist), Path(top)
        self.session.load(die_deck(header, netlist, top, self.load, probes=probes))
        self.netlist = netlist_kind(Path(netlist).read_text())
        self.bias_code = 8
        self.offset_code = 15
        self.codes = None
        self.lead = LEAD
        self.tone_bin = TONE_BIN
        self.amplitude = AMPLITUDE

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
        set_supply(self.session, vdd)
        self.set_bias(self.bias_code)
        self.set_offset(self.offset_code)

    def set_bias(self, code):
        set_code(self.session, self.vdd, "vb", 4, code)
        self.bias_code = code

    def set_offset(self, code):
        set_code(self.session, self.vdd, "vo", 5, code)
        self.offset_code = code

    def gains(self):
        self.session.command("ac dec 1 10e6 1e9")
        freq = np.real(self.session.vector("frequency"))
        if freq.size != 3 or not np.allclose(freq[[0, -1]], [10e6, 1e9]):
            raise measure.MeasureError(f"gain points at {freq} Hz, expected 10 MHz and 1 GHz")
        gain = self.session.vector("v(outp)") - self.session.vector("v(outn)")
        return abs(gain[0]), abs(gain[-1])

    def ratio(self, code):
        # the tester holds the samplers during the bias search, so the ratio reads the buffer and not the
        # 1 pF capacitors, whose own corner would move it further than the whole code range
        self.set_bias(code)
        self.session.alter("vclk", 0.0)
        try:
            low, high = self.gains()
        finally:
            self.session.alter("vclk", self.vdd)
        return high / low

    def offset_mv(self, code=None):
        if code is not None:
            self.set_offset(code)
        low, _ = self.gains()
        self.session.command("op")
        output = self.session.vector("v(outp)")[0] - self.session.vector("v(outn)")[0]
        return 1e3 * output / low


# trim, as the tester does it at 27 C

def trim_bias(die, target, tolerance):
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
    # two neighbours on either side of the target leave at most half their step, which is wider than the
    # tolerance at the low codes; a rail, or a ratio that does not rise, is a miss outside the tolerance
    bracketed = len(candidates) == 2 and min(candidates.values()) <= target <= max(candidates.values())
    return best, candidates[best], not bracketed and abs(candidates[best] - target) > tolerance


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


def trim(die, target=None):
    default, tolerance = RATIO_TARGETS[die.netlist]
    target = default if target is None else target
    die.move(TRIM_TEMP, TRIM_VDD)
    bias, ratio, bias_miss = trim_bias(die, target, tolerance)
    offset, residual, offset_rail = trim_offset(die)
    die.move(*die.corner_conditions)
    print(f"trim_temp_c = {TRIM_TEMP}")
    print(f"trim_vdd_v = {TRIM_VDD}")
    print(f"bias_code = {bias}")
    print(f"gain_ratio = {ratio:.5f}")
    print(f"gain_ratio_target = {target:.5f}")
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


def thd_run(session, vdd, lead, followers=(), tone_bin=TONE_BIN, extra=()):
    """Figures of one clocked run of the loaded circuit: OUT sampled just before each gate's fall. Each
    (label, first, second) of extra adds the THD of that node pair at OUT's instants under its label."""
    stop = SETTLE + (SAMPLES + 1) * CLOCK
    nodes = [*followers, *(node for _, *pair in extra for node in pair)]
    session.command("save v(outp) v(outn) v(holdp) v(holdn) v(xsp.gate) i(vdd) i(vddref) " + " ".join(nodes))
    session.command(f"tran {TRAN_STEP} {stop} 0 {TRAN_STEP}")
    time = np.real(session.vector("time"))
    gate = np.real(session.vector("v(xsp.gate)"))
    output = np.real(session.vector("v(outp)") - session.vector("v(outn)"))
    held = np.real(session.vector("v(holdp)") - session.vector("v(holdn)"))
    follower = np.real(session.vector(followers[0]) - session.vector(followers[1])) if followers else None
    others = {label: np.real(session.vector(first) - session.vector(second)) for label, first, second in extra}
    # the reference current into the pin counts, as the system draws it from VDD
    current = -np.real(session.vector("i(vdd)")) - np.real(session.vector("i(vddref)")) - IREF
    # a save list outlives its analysis, and later operating points would keep only these vectors
    session.command("delete all")

    samples, instants = measure.sample_before_fall(time, output, time, gate, lead)
    keep = instants >= SETTLE
    samples, instants = samples[keep][:SAMPLES], instants[keep][:SAMPLES]
    if samples.size != SAMPLES:
        raise measure.MeasureError(f"{samples.size} samples after settling, expected {SAMPLES}")
    figures = {"samples": samples, "thd_dbc": measure.thd_dbc(samples, tone_bin),
               "sinad_db": measure.sinad_db(samples, tone_bin)}
    if followers:
        figures["x_thd_dbc"] = measure.thd_dbc(np.interp(instants, time, follower), tone_bin)
    for label, trace in others.items():
        figures[label] = measure.thd_dbc(np.interp(instants, time, trace), tone_bin)
    held_samples = np.interp(instants + lead + HOLD_DELAY, time, held)
    figures["held_thd_dbc"] = measure.thd_dbc(held_samples, tone_bin)
    figures["output_amplitude_v"] = np.sqrt(measure.coherent_spectrum(samples)[tone_bin] * 2)

    window = (time >= instants[0]) & (time <= instants[-1])
    power = vdd * np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    figures["power_mw"] = power * 1e3
    return figures


def bench_thd(die):
    die.prepare()
    if (die.tone_bin, die.amplitude) != (TONE_BIN, AMPLITUDE):
        set_tone(die.session, die.amplitude, die.tone_bin / (SAMPLES * CLOCK))
    figures = thd_run(die.session, die.vdd, die.lead, follower_nodes(die), die.tone_bin)
    for name in ("thd_dbc", "sinad_db", "x_thd_dbc", "held_thd_dbc"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"output_amplitude_v = {figures['output_amplitude_v']:.4f}")
    print(f"power_mw = {figures['power_mw']:.4f}")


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


# behavioural model: block runs of the transistors at the corner, the fit, and the model in the same bench

FIT_TONE = 10e6
FIT_PERIODS = 2
FIT_POINTS = 256
FIT_STEP = 0.2e-9
# clocked records of the output stage's fit, 64 samples each: odd bins of 64, so that no tone of a 256-sample
# record that the model is judged at is fitted, and up to 484 MHz, whose step is within 0.2% of the largest
# that a tone of the datasheet draws
OUTPUT_FIT_BINS = (7, 23, 31)
OUTPUT_FIT_SAMPLES = 64
OUTPUT_FIT_STEP = 2.5e-12
# the model's currents move with its terms, so each step of the closed-loop fit goes only part of the way to
# its solution, and the step whose worst bin is nearest the transistors is kept
OUTPUT_LOOP_STEPS = 6
OUTPUT_LOOP_RELAXATION = 0.3
# a worker's run and the same run in the bench's own session must agree this closely
WORKER_AGREEMENT_DB = 0.01
MODEL_DUT = "ndut vdd 0 inp inn outp outn iref b3 b2 b1 b0 o4 o3 o2 o1 o0 beige_model"
# the model's own ideal pin voltages, vocm + e, beside the loaded ones
MODEL_IDEAL = ("ndut#ep", "ndut#en")


def compile_model(folder):
    """The model compiled by OpenVAF into folder, so that no run shares a build with another."""
    target = Path(folder) / "beige_driver.osdi"
    result = subprocess.run(["openvaf", str(beige_model.SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise SpiceError(f"openvaf failed on {beige_model.SOURCE}:\n{result.stdout}{result.stderr}")
    return target


def switches_held(session, vdd, on):
    """Both samplers held on or off, in ac and in transient runs alike."""
    level = vdd if on else 0.0
    session.alter("vclk", level)
    session.command(f"alter @vclk[pulse] = [ {level} {level} 0 {EDGE} {EDGE} {CLOCK / 2 - EDGE} {CLOCK} ]")


def pair_table(die):
    """Gain and pole pair of every bias code without the load: the samplers held off."""
    table = {"gain": [], "f0": [], "q": [], "fit_error": []}
    switches_held(die.session, die.vdd, False)
    for code in range(beige_model.CODES):
        die.set_bias(code)
        low, high = beige_model.FIT_BAND
        die.session.command(f"ac dec 20 {low} {high}")
        freq = np.real(die.session.vector("frequency"))
        fit = beige_model.fit_pole_pair(freq, die.session.vector("v(outp)") - die.session.vector("v(outn)"))
        for key in table:
            table[key].append(fit[key])
    set_supply(die.session, die.vdd)
    return table


def output_impedance(die):
    """Impedance of one output pin, inputs held and samplers off; the deck's probes are back at zero afterwards."""
    session = die.session
    switches_held(session, die.vdd, False)
    for source in ("vip", "vin"):
        session.command(f"alter @{source}[acmag] = 0")
    session.command("alter @iprobep[acmag] = 0.5")
    session.command("alter @iproben[acmag] = -0.5")
    low, high = beige_model.OUTPUT_BAND
    session.command(f"ac dec 20 {low} {high}")
    freq = np.real(session.vector("frequency"))
    # half an ampere out of each pin in antiphase: the differential voltage is the impedance of one pin
    impedance = -(session.vector("v(outp)") - session.vector("v(outn)"))
    for source, level in (("vip", 0.5), ("vin", -0.5), ("iprobep", 0), ("iproben", 0)):
        session.command(f"alter @{source}[acmag] = {level}")
    set_supply(session, die.vdd)
    return freq, impedance


def clocked_record(session, amplitude, lead, tone_bin, samples=SAMPLES, ideal=None):
    """Each pin's current and voltage over a clocked run of `samples` periods with the tone on tone_bin of them,
    and the run's sample instants, with the nodes in ideal as the unloaded voltages; the thd bench's tone is back
    in place afterwards."""
    set_tone(session, amplitude, tone_bin / (samples * CLOCK))
    stop = SETTLE + (samples + 1) * CLOCK
    grid = np.arange(0, stop, OUTPUT_FIT_STEP)
    names = ["v(outp)", "v(outn)", "v(xsp.gate)", "i(vsensep)", "i(vsensen)", *(f"v({node})" for node in ideal or ())]
    session.command("save " + " ".join(names))
    session.command(f"tran {TRAN_STEP} {stop} 0 {TRAN_STEP}")
    time = np.real(session.vector("time"))
    traces = {name: np.interp(grid, time, np.real(session.vector(name))) for name in names}
    session.command("delete all")
    set_tone(session, amplitude, TONE)

    output = traces["v(outp)"] - traces["v(outn)"]
    _, instants = measure.sample_before_fall(grid, output, grid, traces["v(xsp.gate)"], lead)
    instants = instants[instants >= SETTLE][:samples]
    if instants.size != samples:
        raise measure.MeasureError(f"{instants.size} samples after settling, expected {samples}")
    record = {"tone_bin": tone_bin, "step": OUTPUT_FIT_STEP, "instants": instants,
              "current": np.array([traces["i(vsensep)"], traces["i(vsensen)"]]),
              "loaded": np.array([traces["v(outp)"], traces["v(outn)"]])}
    if ideal:
        record["unloaded"] = np.array([traces[f"v({node})"] for node in ideal])
    return record


def load_model(die, card):
    """The model in the die's place, in the same session: same sources, switches, clock, load and probes."""
    die.session.load(die_deck(die.header, None, card, die.load, MODEL_DUT, "beige-driver model", probes=True))
    die.move(*die.corner_conditions)


def worker_job(die, kind, bias_code, tone_bin, samples, card=None, osdi=None):
    """A clocked run of the die at its corner and offset code, held at bias_code: the transistors, or the model
    of card."""
    temp, vdd = die.corner_conditions
    return {"kind": kind, "header": die.header, "netlist": die.netlist_path, "top": die.top, "load": die.load,
            "vdd": vdd, "temp": temp, "bias_code": bias_code, "offset_code": die.offset_code, "tone_bin": tone_bin,
            "samples": samples, "amplitude": die.amplitude, "lead": die.lead, "card": card, "osdi": osdi}


def judged_codes(bias):
    return sorted({0, bias, beige_model.CODES - 1})


def submit_transistor_runs(die, pool):
    """The transistors' runs, longest first: THD on the thd bench's tone at both ends of the code range and at
    the trimmed code, then the output stage's fit records at each anchor code."""
    bias = die.bias_code
    judged = {code: pool.submit(f"transistors_code{code}_thd", worker_job(die, "thd", code, TONE_BIN, SAMPLES))
              for code in judged_codes(bias)}
    fits = {(code, tone_bin): pool.submit(f"transistors_code{code}_bin{tone_bin}",
                                          worker_job(die, "record", code, tone_bin, OUTPUT_FIT_SAMPLES))
            for code in beige_model.anchor_codes(bias) for tone_bin in OUTPUT_FIT_BINS}
    return judged, fits


def output_targets(fits, anchors):
    """The current bound imax over every fit record, and the transistors' loaded harmonics at each fit bin of
    each anchor code."""
    records = {key: future.result() for key, future in fits.items()}
    targets = {code: {tone_bin: beige_model.loaded_harmonics(records[code, tone_bin]) for tone_bin in OUTPUT_FIT_BINS}
               for code in anchors}
    return beige_model.current_bound(list(records.values())), targets


ANCHOR_NAMES = beige_model.ANCHOR_NAMES


def set_nonlinear(record, anchor, terms):
    record.update({beige_model.anchor_key(key, anchor): terms[key] for key in beige_model.NONLINEAR_KEYS})


def anchor_search(die, record, anchor, targets, pool, osdi):
    """One anchor's closed-loop search, run beside the others: the printed lines and its best step as (worst
    bin in dB, nonlinear terms, figures of each bin, step)."""
    own = dict(record)
    code = record["anchor_codes"][ANCHOR_NAMES.index(anchor)]
    lines, best = [], None
    for step in range(OUTPUT_LOOP_STEPS + 1):
        # each step has a card of its own, so that no worker reads a card that the next step rewrites
        card = die.folder / "cards" / f"code{code}_step{step}.spice"
        card.write_text(beige_model.model_card(own))
        runs = [pool.submit(f"model_step{step}_code{code}_bin{tone_bin}",
                            worker_job(die, "record", code, tone_bin, OUTPUT_FIT_SAMPLES, card, osdi))
                for tone_bin in OUTPUT_FIT_BINS]
        # a step whose terms stall the model's run ends the search; the best step so far is kept
        try:
            records = [run.result() for run in runs]
        except (SpiceError, measure.MeasureError) as error:
            lines.append(f"output_loop_code{code}_step{step}: stopped, {str(error).splitlines()[0]}")
            break
        stage = {**beige_model.anchor_terms(own, anchor), "imax": own["imax"]}
        fit = beige_model.fit_output_loop(records, targets, stage)
        errors = {tone_bin: figures["model_thd_dbc"] - figures["transistor_thd_dbc"]
                  for tone_bin, figures in fit["bins"].items()}
        worst = max(abs(error) for error in errors.values())
        lines.append(f"output_loop_code{code}_step{step}_worst_db = {worst:.3f}")
        lines += [f"output_loop_code{code}_step{step}_bin{tone_bin}_error_db = {error:.3f}"
                  for tone_bin, error in errors.items()]
        if best is None or worst < best[0]:
            best = (worst, {key: stage[key] for key in beige_model.NONLINEAR_KEYS}, fit["bins"], step)
        set_nonlinear(own, anchor, {key: stage[key] + OUTPUT_LOOP_RELAXATION * (fit[key] - stage[key])
                                    for key in beige_model.NONLINEAR_KEYS})
    if best is None:
        raise measure.MeasureError(f"the model's first run at code {code} stalled")
    return lines, best


def output_loop(die, record, targets, pool, osdi):
    """The nonlinear terms of the output stage at each anchor code, fitted with the model in the bench's clocked
    load. A run at an anchor code takes that anchor's terms alone, so the three searches run side by side and
    none waits for another's step."""
    (die.folder / "cards").mkdir(exist_ok=True)
    with ThreadPoolExecutor(len(ANCHOR_NAMES)) as searches:
        futures = {anchor: searches.submit(anchor_search, die, record, anchor, targets[code], pool, osdi)
                   for anchor, code in zip(ANCHOR_NAMES, record["anchor_codes"])}
        results = {anchor: future.result() for anchor, future in futures.items()}
    for anchor, code in zip(ANCHOR_NAMES, record["anchor_codes"]):
        lines, (_, terms, bins, step) = results[anchor]
        print("\n".join(lines))
        set_nonlinear(record, anchor, terms)
        print(f"output_loop_code{code}_kept_step = {step}")
        for tone_bin, figures in bins.items():
            print(f"output_fit_code{code}_bin{tone_bin}_model_thd_dbc = {figures['model_thd_dbc']:.3f}")
            print(f"output_fit_code{code}_bin{tone_bin}_transistor_thd_dbc = {figures['transistor_thd_dbc']:.3f}")
    card = die.folder / "model_card.spice"
    card.write_text(beige_model.model_card(record))
    beige_model.write_record(die.folder / "model_record.json", record)
    for key in beige_model.NONLINEAR_KEYS:
        print(f"model_{key} = {record[key]:.5g}")
    return card


def large_signal_record(die):
    """OUT over one period of a 10 MHz tone of the thd bench's amplitude, switches held on; the thd bench's
    tone and clock are back in place afterwards."""
    amplitude = 2 * AMPLITUDE
    period = 1 / FIT_TONE
    set_tone(die.session, AMPLITUDE, FIT_TONE)
    vdd = die.vdd
    switches_held(die.session, vdd, True)
    die.session.command("save v(outp) v(outn)")
    die.session.command(f"tran {FIT_STEP} {FIT_PERIODS * period} 0 {FIT_STEP}")
    time = np.real(die.session.vector("time"))
    output = np.real(die.session.vector("v(outp)") - die.session.vector("v(outn)"))
    die.session.command("delete all")
    set_tone(die.session, AMPLITUDE, TONE)
    set_supply(die.session, vdd)
    instants = (FIT_PERIODS - 1) * period + np.arange(FIT_POINTS) * period / FIT_POINTS
    if time[-1] < instants[-1]:
        raise measure.MeasureError(f"the 10 MHz run stopped at {time[-1]:.3g} s")
    return np.interp(instants, time, output), amplitude


def code_fit(die, code):
    """c2, c3 and the output stage's linear terms at one bias code, and the fits they come from."""
    die.set_bias(code)
    samples, amplitude = large_signal_record(die)
    polynomial = beige_model.fit_polynomial(samples, amplitude, 1)
    linear = beige_model.fit_output_impedance(*output_impedance(die))
    terms = {"c2": polynomial["c2"], "c3": polynomial["c3"], **{key: linear[key] for key in beige_model.LINEAR_KEYS}}
    return terms, polynomial, linear


def fit_die(die):
    """Parameter set of the model at the die's corner, from its codes as trimmed."""
    bias, offset = die.bias_code, die.offset_code
    record = {"corner": os.environ.get("SIGNOFF_CORNER", die.corner_name), "bias_code": bias,
              "offset_code": offset}
    table = pair_table(die)
    die.set_bias(bias)
    offsets = [die.offset_mv(code) * 1e-3 for code in range(beige_model.OFFSET_CODES)]
    steps = beige_model.fit_offset_steps(offsets)
    die.set_offset(offset)
    die.session.command("op")
    names = ("v(outp)", "v(outn)", "i(vdd)", "i(vddref)", "v(iref)")
    point = {name: float(np.real(die.session.vector(name)[0])) for name in names}
    record["vocm"] = 0.5 * (point["v(outp)"] + point["v(outn)"])
    record["idd"] = -point["i(vdd)"]
    # the mirror's supply carries the ideal reference and the pin current
    record["riref"] = point["v(iref)"] / (-point["i(vddref)"] - IREF)
    terms, polynomial, linear = code_fit(die, bias)
    record.update(terms, offset0=steps["offset0"], offset_step=steps["offset_step"], gain=table["gain"],
                  f0=table["f0"], q=table["q"], **{key: 0.0 for key in beige_model.NONLINEAR_KEYS})
    details = {"pair_fit_error": max(table["fit_error"]), "offset_fit_residual_mv": steps["residual"] * 1e3,
               "large_signal_gain_ratio": polynomial["a1"] / table["gain"][bias],
               "polynomial_quadrature": polynomial["quadrature"],
               "output_impedance_fit_error": linear["fit_error"]}
    return record, details


def fit_anchors(die, record):
    """Each code's supply current, and c2, c3 and the output stage's linear terms at the anchor codes; the
    nonlinear terms of every anchor start at zero."""
    bias = record["bias_code"]
    ibias = []
    for code in range(beige_model.CODES):
        die.set_bias(code)
        die.session.command("op")
        ibias.append(-float(np.real(die.session.vector("i(vdd)")[0])))
    anchors = beige_model.anchor_codes(bias)
    fitted = {bias: {key: record[key] for key in ("c2", "c3", *beige_model.LINEAR_KEYS)}}
    for anchor, code in zip(ANCHOR_NAMES, anchors):
        if code not in fitted:
            fitted[code], _, linear = code_fit(die, code)
            print(f"output_impedance_code{code}_fit_error = {linear['fit_error']:.5f}")
        record.update({beige_model.anchor_key(key, anchor): value for key, value in fitted[code].items()})
        set_nonlinear(record, anchor, {key: 0.0 for key in beige_model.NONLINEAR_KEYS})
    die.set_bias(bias)
    record["anchor_codes"], record["ibias"] = anchors, ibias
    for code in anchors:
        terms = fitted[code]
        print(f"model_code{code}_ibias_ma = {ibias[code] * 1e3:.4f}")
        print(f"model_code{code}_c3 = {terms['c3']:.5f}")
        print(f"model_code{code}_rout_ohm = {terms['rout']:.4f}")
        print(f"model_code{code}_rrec_ohm = {terms['rrec']:.4f}")
        print(f"model_code{code}_trec_ps = {terms['trec'] * 1e12:.2f}")


def fitted_model(die):
    """The die trimmed and its transistor runs fitted without a clocked run, the fit's figures printed; the
    output stage's nonlinear terms are still zero, and output_loop sets them in the model bench."""
    record, details = fit_die(die)

    bias = record["bias_code"]
    gain, f0, q = record["gain"][bias], record["f0"][bias], record["q"][bias]
    print(f"model_gain = {gain:.5f}")
    print(f"model_f0_ghz = {f0 / 1e9:.4f}")
    print(f"model_q = {q:.4f}")
    print(f"model_c2 = {record['c2']:.5f}")
    print(f"model_c3 = {record['c3']:.5f}")
    print(f"model_rout_ohm = {record['rout']:.4f}")
    print(f"model_rrec_ohm = {record['rrec']:.4f}")
    print(f"model_trec_ps = {record['trec'] * 1e12:.2f}")
    print(f"model_offset0_mv = {record['offset0'] * 1e3:.4f}")
    print(f"model_offset_step_mv = {record['offset_step'] * 1e3:.4f}")
    print(f"offset_lsb_mv = {abs(record['offset_step']) * 1e3:.4f}")
    for name, value in details.items():
        print(f"{name} = {value:.5f}")
    return record


def bench_model_fit(die):
    die.prepare()
    fitted_model(die)


def compared_thd(label, model, transistors):
    print(f"model_{label}thd_dbc = {model['thd_dbc']:.3f}")
    print(f"transistor_{label}thd_dbc = {transistors['thd_dbc']:.3f}")
    return model["thd_dbc"] - transistors["thd_dbc"]


def bench_model(die):
    # beige.workers imports this module, so it is imported here and not at the top
    from beige import workers

    start = monotonic()
    die.prepare()
    bias = die.bias_code
    count = workers.default_workers()
    print(f"model_workers = {count}")
    pool = workers.Pool(die.folder / "workers", count)
    try:
        judged, fits = submit_transistor_runs(die, pool)
        record = fitted_model(die)
        fit_anchors(die, record)
        die.session.command("ac dec 40 1e6 20e9")
        freq = np.real(die.session.vector("frequency"))
        transistor_bw, _ = measure.bandwidth(freq, die.session.vector("v(outp)") - die.session.vector("v(outn)"))
        unloaded_bw, _ = measure.bandwidth(freq, beige_model.pair_response(freq, record["gain"][bias],
                                                                           record["f0"][bias], record["q"][bias]))

        record["imax"], targets = output_targets(fits, record["anchor_codes"])
        print(f"model_imax_ma = {record['imax'] * 1e3:.4f}")
        for index, tone_bin in enumerate(OUTPUT_FIT_BINS, 1):
            print(f"output_fit_tone{index}_mhz = {tone_bin / (OUTPUT_FIT_SAMPLES * CLOCK) / 1e6:.4f}")
        print(f"fit tones: bins {', '.join(map(str, OUTPUT_FIT_BINS))} of {OUTPUT_FIT_SAMPLES}-sample records, "
              f"judged on bin {TONE_BIN} of {SAMPLES}")
        osdi = compile_model(die.folder)
        card = output_loop(die, record, targets, pool, osdi)
        models = {code: pool.submit(f"model_code{code}_thd", worker_job(die, "thd", code, TONE_BIN, SAMPLES, card, osdi))
                  for code in judged_codes(bias)}
        model = {code: future.result() for code, future in models.items()}
        transistors = {code: future.result() for code, future in judged.items()}
    finally:
        pool.close()

    # the model's own response into the bench's load
    die.session.command(f"osdi {osdi}")
    load_model(die, card)
    die.session.command("ac dec 40 1e6 20e9")
    freq = np.real(die.session.vector("frequency"))
    model_bw, _ = measure.bandwidth(freq, die.session.vector("v(outp)") - die.session.vector("v(outn)"))
    print(f"model_unloaded_bw_ghz = {unloaded_bw / 1e9:.4f}")
    print(f"model_bw_ghz = {model_bw / 1e9:.4f}")
    print(f"transistor_bw_ghz = {transistor_bw / 1e9:.4f}")
    print(f"model_power_mw = {model[bias]['power_mw']:.4f}")
    print(f"transistor_power_mw = {transistors[bias]['power_mw']:.4f}")
    code_errors = [abs(compared_thd(f"code{code}_", model[code], transistors[code])) for code in (0, 15)]
    for code, error in zip((0, 15), code_errors):
        print(f"code{code}_error_db = {error:.3f}")
    print(f"code_error_db = {measure.worst(code_errors, 'max')[1]:.3f}")
    error = abs(compared_thd("", model[bias], transistors[bias]))
    print(f"model_sinad_db = {model[bias]['sinad_db']:.3f}")
    print(f"transistor_sinad_db = {transistors[bias]['sinad_db']:.3f}")
    print(f"thd_error_db = {error:.3f}")
    print(f"worker_cpu_s = {sum(pool.seconds.values()):.1f}")
    print(f"main_cpu_s = {process_time():.1f}")
    print(f"model_bench_wall_s = {monotonic() - start:.1f}")


def bench_worker_check(die):
    """The thd bench's run in this session after the trim and in a worker held at the trimmed codes, which must
    give the same THD."""
    from beige import workers

    die.prepare()
    here = thd_run(die.session, die.vdd, die.lead)
    pool = workers.Pool(die.folder / "workers", 1)
    try:
        worker = pool.submit("transistors_thd", worker_job(die, "thd", die.bias_code, TONE_BIN, SAMPLES)).result()
    finally:
        pool.close()
    difference = worker["thd_dbc"] - here["thd_dbc"]
    print(f"session_thd_dbc = {here['thd_dbc']:.4f}")
    print(f"worker_thd_dbc = {worker['thd_dbc']:.4f}")
    print(f"worker_difference_db = {difference:.4f}")
    if abs(difference) > WORKER_AGREEMENT_DB:
        raise measure.MeasureError(f"the worker's THD is {difference:.4f} dB from this session's")


def bench_thd_nodes(die):
    """THD at OUT, at X and at IN from one clocked run, each sampled at OUT's own instants, for design runs on
    the output stage's mechanism."""
    die.prepare()
    set_tone(die.session, die.amplitude, die.tone_bin / (SAMPLES * CLOCK))
    figures = thd_run(die.session, die.vdd, die.lead, follower_nodes(die), die.tone_bin,
                      extra=[("in_thd_dbc", "v(inp)", "v(inn)")])
    for label in ("thd_dbc", "x_thd_dbc", "in_thd_dbc"):
        print(f"{label} = {figures[label]:.3f}")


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
