import numpy as np

from beige import measure
from beige.die import AMPLITUDE, CLOCK, SAMPLES, TONE_BIN
from beige.sampling import set_tone, thd_run
from beige.trim import TRIM_TEMP, TRIM_VDD
from beige.workers import Pool, worker_job

# a worker's run and the same run in the bench's own session must agree this closely
WORKER_AGREEMENT_DB = 0.01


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


def bench_worker_check(die):
    """The thd bench's run in this session after the trim and in a worker held at the trimmed codes, which must
    give the same THD."""
    die.prepare()
    here = thd_run(die.session, die.vdd, die.lead)
    pool = Pool(die.folder / "workers", 1)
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
