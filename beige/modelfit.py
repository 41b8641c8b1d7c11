import os

import numpy as np

from beige import measure
from beige import model as beige_model
from beige.die import AMPLITUDE, IREF, TONE, set_supply
from beige.sampling import set_tone, switches_held

# large-signal fit at 10 MHz
FIT_TONE = 10e6
FIT_PERIODS = 2
FIT_POINTS = 256
FIT_STEP = 0.2e-9

ANCHOR_NAMES = beige_model.ANCHOR_NAMES


def set_nonlinear(record, anchor, terms):
    record.update({beige_model.anchor_key(key, anchor): terms[key] for key in beige_model.NONLINEAR_KEYS})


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
