import os
import re
import tomllib
from pathlib import Path

import numpy as np

from beige import measure
from beige.ngspice import Session
from beige.trim import trim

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
EDGE = 50e-12
LEAD = 20e-12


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
MODEL_DUT = "ndut vdd 0 inp inn outp outn iref b3 b2 b1 b0 o4 o3 o2 o1 o0 beige_model"
# the model's own ideal pin voltages, vocm + e, beside the loaded ones
MODEL_IDEAL = ("ndut#ep", "ndut#en")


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
