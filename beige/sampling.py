import numpy as np

from beige import measure
from beige.die import CLOCK, EDGE, IREF, SAMPLES, TONE, TONE_BIN

SETTLE = 24e-9
HOLD_DELAY = 300e-12
TRAN_STEP = 5e-12
# time grid of a clocked record
OUTPUT_FIT_STEP = 2.5e-12


def set_tone(session, amplitude, frequency):
    """The input tone, amplitude in volts on each side."""
    session.command(f"alter @vip[sin] = [ 0 {amplitude} {frequency} ]")
    session.command(f"alter @vin[sin] = [ 0 {-amplitude} {frequency} ]")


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


def switches_held(session, vdd, on):
    """Both samplers held on or off, in ac and in transient runs alike."""
    level = vdd if on else 0.0
    session.alter("vclk", level)
    session.command(f"alter @vclk[pulse] = [ {level} {level} 0 {EDGE} {EDGE} {CLOCK / 2 - EDGE} {CLOCK} ]")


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
