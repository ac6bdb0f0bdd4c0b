"""Deck of the behavioural loop around the SystemVerilog logic, and its lock time."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.lock_report import settling_time  # noqa: E402
from wolquad.measure import MeasureError, crossings, edge_errors  # noqa: E402

# The logic enables the pump this many reference cycles before the detector starts. The pump
# then still gives about 7.7 % more charge than its static figure, which decays with about
# 78 ns (benches/cp_enable.py at ss_hot, the worst of the four corners, fitted over the first
# ten cycles), and every close of the model carries that transient.
PUMP_LEAD_CYCLES = 64
PUMP_ENABLE_EXCESS = 0.077
PUMP_ENABLE_TAU_S = 78e-9

# The oscillator and both dividers are one divided-phase integrator (wq_phase_vco), so the time
# step follows the reference and not the carrier. A caller may pass fitted values at a corner
# under the same keys, all in SI units.
TYPICAL = {
    "fref_hz": 78.125e6,
    "n_div": 32,

    # output frequency at vtune 0.4, 0.85 and 1.3 V for each band, code 0 lowest; these are
    # bench vco at tt and 125 C
    "band_table_hz": [[g * 1e9 for g in row] for row in (
        (2.254, 2.273, 2.293), (2.276, 2.296, 2.316), (2.300, 2.319, 2.341),
        (2.323, 2.343, 2.365), (2.348, 2.369, 2.391), (2.373, 2.395, 2.417),
        (2.400, 2.422, 2.445), (2.426, 2.449, 2.473), (2.456, 2.479, 2.503),
        (2.484, 2.509, 2.533), (2.515, 2.540, 2.565), (2.546, 2.571, 2.597),
        (2.579, 2.605, 2.632), (2.612, 2.640, 2.667), (2.648, 2.676, 2.704),
        (2.684, 2.713, 2.742))],

    # pump current at icode 2, which is three units
    "icp_a": 300e-6,

    # filter, the varactors' 0.96 pF counted in c3_f
    "r1_ohm": 14e3,
    "c1_f": 36e-12,
    "c2_f": 1.2e-12,
    "r3_ohm": 2e3,
    "c3_f": 0.1e-12 + 0.96e-12,

    # presets selected by vpre and vpsel, and their time constant on C1 and C2 with R1 shorted
    "vmid_v": 0.85,
    "vend_v": 0.45,
    "preset_tau_s": 20e-9,

    # first divider edge after release, beyond n_div oscillator cycles
    "div_latency_s": 0.67e-9,

    # Rising reference edge to the release, through the detector's retiming flop. This is an
    # estimate of one TSPC flop's clock to output at tt; bench model measures the real one.
    "retime_delay_s": 150e-12,

    # detector reset path, and the delay of its reference input, ref_late (0 for none); the
    # replica copies the retiming flop and the dividers' release path
    "pfd_reset_s": 150e-12,
    "ref_replica_s": 0.82e-9,

    # C1 droop from leakage, 10 mV in 100 us at 125 C, applied at every moment
    "droop_v_per_s": 100.0,

    # I-to-Q lead change per trim code, the code where the lead passes 90 deg, sensor offset
    "trim_step_deg": 0.7,
    "trim_crossing": 15.5,
    "sensor_offset_deg": 0.0,

    "vdd_v": 1.8,

    # 1 for an oscillator that never starts
    "dead": 0,
}

# digital inputs of the logic in the order of the d_cosim input vector, most significant first;
# ref_pfd is the detector's ref_late
BUS = ["addr3", "addr2", "addr1", "addr0",
       "wdata7", "wdata6", "wdata5", "wdata4", "wdata3", "wdata2", "wdata1", "wdata0", "we"]
INPUTS = ["ref", "rst_n", "standby", "fdiv_logic", "ref_pfd", "win_logic", "iq_cmp"] + BUS

# outputs in the order of the output vector, most significant first
OUTPUTS = (["rdata7", "rdata6", "rdata5", "rdata4", "rdata3", "rdata2", "rdata1", "rdata0",
            "b3", "b2", "b1", "b0", "t4", "t3", "t2", "t1", "t0", "icode2", "icode1", "icode0",
            "div_rst", "pfd_rst", "vpre", "vpsel", "cp_en", "vco_en", "sense_en", "lock", "cal_err"])

# vectors written by every run
WAVES = ["ref", "fdiv", "fdiv_logic", "vtune", "lock", "cal_err", "band", "trim", "icode",
         "div_rst", "cp_en", "vco_en", "sense_en", "vpre", "vpsel", "standby", "rdata",
         "rst_div", "pfd_rst", "up", "dn"]

EDGE = 100e-12
REGISTER = {"status": 0, "band": 1, "trim": 2, "icode": 3, "force": 4, "force_band": 5,
            "force_trim": 6, "force_icode": 7, "refresh": 8}


class Run:
    """One case: stop time, reset, standby, register accesses and the skew seen by the logic.

    Times are in seconds. `writes` holds (time, register, value) and `reads` holds
    (time, register); each access lasts one reference cycle and starts half a cycle before
    the reference edge that takes it. `standby` holds (time, level) changes, and `stalls` holds
    (start, end) spans in which the oscillator stops although vco_en is high.
    """

    def __init__(self, stop, reset_release=20e-9, standby=(), writes=(), reads=(),
                 skew_s=0.0, jitter_s=0.0, seed=1, vtune_start=None, stalls=()):
        self.stop = stop
        self.reset_release = reset_release
        self.standby = list(standby)
        self.writes = list(writes)
        self.reads = list(reads)
        self.skew_s = skew_s
        self.jitter_s = jitter_s
        self.seed = seed
        self.vtune_start = vtune_start
        self.stalls = list(stalls)


def check(params):
    missing = [key for key in TYPICAL if key not in params]
    if missing:
        raise ValueError(f"missing loop parameters: {', '.join(missing)}")
    retime = params["retime_delay_s"]
    if not (math.isfinite(retime) and 0 <= retime < 0.25 / params["fref_hz"]):
        raise ValueError(f"retime_delay_s = {retime!r} is not a delay inside a quarter period")
    table = params["band_table_hz"]
    if len(table) != 16 or any(len(row) != 3 for row in table):
        raise ValueError("band_table_hz must hold 16 rows of 3 frequencies")
    for row in table:
        if not all(math.isfinite(f) and f > 0 for f in row):
            raise ValueError("band_table_hz holds a frequency that is not positive")


def pwl(points, vdd, edge=EDGE):
    """PWL text for a logic level: points are (time, level) with level 0 or 1, held until the next."""
    text = [f"0 {vdd * points[0][1]:.4g}"] if points and points[0][0] <= 0 else ["0 0"]
    level = points[0][1] if points and points[0][0] <= 0 else 0
    for time, new in points:
        if time <= 0 or new == level:
            level = new if time <= 0 else level
            continue
        text.append(f"{time:.6e} {vdd * level:.4g}")
        text.append(f"{time + edge:.6e} {vdd * new:.4g}")
        level = new
    return " ".join(text)


def bus_events(run, fref):
    """Level changes of the register bus for the run's writes and reads."""
    period = 1 / fref
    signals = {name: [] for name in BUS}
    accesses = sorted([(t, register, value, 1) for t, register, value in run.writes]
                      + [(t, register, 0, 0) for t, register in run.reads])
    for time, register, value, write in accesses:
        # start half a cycle before the reference edge at or after the given time
        edge = math.ceil(time * fref) * period + period / 2
        start, end = edge - period / 2, edge + period / 2
        address = REGISTER[register]
        for bit in range(4):
            signals[f"addr{bit}"].append((start, (address >> bit) & 1))
        for bit in range(8):
            signals[f"wdata{bit}"].append((start, (value >> bit) & 1))
        signals["we"].append((start, write))
        signals["we"].append((end, 0))
    return signals


def skew_source(run, fref):
    """Divider skew seen by the logic, one volt a nanosecond, held for each reference cycle."""
    if run.jitter_s == 0:
        return f"v_skew skew 0 dc {run.skew_s * 1e9:.6g}"
    period = 1 / fref
    cycles = int(run.stop * fref) + 2
    values = run.skew_s + run.jitter_s * np.random.default_rng(run.seed).standard_normal(cycles)

    # steps on the reference's falling edges, where no divider edge is near in lock
    text = [f"0 {values[0] * 1e9:.6g}"]
    for k in range(1, cycles):
        change = k * period
        text.append(f"{change:.6e} {values[k - 1] * 1e9:.6g}")
        text.append(f"{change + 20e-12:.6e} {values[k] * 1e9:.6g}")
    return "v_skew skew 0 pwl(" + " ".join(text) + ")"


def deck(params, run, library, osdi_dir, data):
    """Deck text for one run; `library` is the d_cosim library, `data` the wrdata file."""
    check(params)
    vdd = params["vdd_v"]
    fref = params["fref_hz"]
    period = 1 / fref
    table = params["band_table_hz"]
    vtune_start = params["vmid_v"] if run.vtune_start is None else run.vtune_start

    vco = [f"n_div={params['n_div']}", f"latency={params['div_latency_s']:.4e}",
           f"dead={int(params['dead'])}"]
    for index, level in enumerate(("lo", "mid", "hi")):
        vco += [f"f{level}{band}={table[band][index]:.6e}" for band in range(16)]

    retime = params["retime_delay_s"]
    title = "* wolquad behavioural loop with the logic in d_cosim"

    lines = [
        title,
        ".option method=trap",
        "",
        "* supply and reference through 50 Ohm",
        f"v_dd vdd 0 {vdd}",
        f"v_ref ref_source 0 pulse(0 {vdd} {period / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{period / 2 - EDGE:.6e} {period:.6e})",
        "r_ref ref_source ref 50",
        "c_ref ref 0 10f",
        "",
        "* preset voltages",
        f"v_mid vmid 0 {params['vmid_v']}",
        f"v_end vend 0 {params['vend_v']}",
        "",
        "* detector: two flops with a delayed AND reset",
        "n_ref_master vdd ref_pfd 0 clear ref_m ref_mb vdd 0 latch_low",
        "n_ref_slave ref_m ref_pfd 0 clear up up_b vdd 0 latch_high",
        "n_div_master vdd fdiv 0 clear div_m div_mb vdd 0 latch_low",
        "n_div_slave div_m fdiv 0 clear dn dn_b vdd 0 latch_high",
        "n_both up dn vdd both vdd 0 gate_and",
        "n_delay both 0 vdd delayed vdd 0 gate_delay",
        "n_clear delayed pfd_rst vdd clear vdd 0 gate_or",
        ".model latch_low wq_latch transparent_high=0 reset_value=0 rout=1k cout=20f",
        ".model latch_high wq_latch transparent_high=1 reset_value=0 rout=1k cout=20f",
        ".model gate_and wq_gate op=2 rout=1k cout=20f",
        ".model gate_or wq_gate op=3 rout=1k cout=20f",
        f".model gate_delay wq_gate op=0 rout=1k cout={params['pfd_reset_s'] / 2e3:.4e}",
    ]
    if params["ref_replica_s"] > 0:
        # The replica is a second copy of the reference source, later by the replica's delay.
        # An RC stage with a restoring gate gave the detector false pulses of half a reference
        # period once the delay neared 1 ns, as the centred replica has at the slow corners.
        lines += [
            f"v_ref_late ref_late_source 0 pulse(0 {vdd} {period / 2 + params['ref_replica_s']:.6e} "
            f"{EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})",
            "r_ref_late ref_late_source ref_pfd 50",
            "c_ref_late ref_pfd 0 10f",
        ]
    else:
        lines.append("r_replica ref ref_pfd 1")
    lines += [
        "",
        "* Release retiming. The flop is clocked by a copy of the reference later by the",
        "* retiming delay, so its output follows the rising reference edge by that delay. Its",
        "* clock is high for a quarter period only, to keep the master's opening away from",
        "* div_rst, which the logic launches just after the falling edge.",
        f"v_ref_retime ref_retime_source 0 pulse(0 {vdd} {period / 2 + retime:.6e} "
        f"{EDGE:.3e} {EDGE:.3e} {period / 4 - EDGE:.6e} {period:.6e})",
        "r_ref_retime ref_retime_source ref_retime 50",
        "c_ref_retime ref_retime 0 10f",
        "n_retime_master div_rst ref_retime 0 0 retime_m retime_mb vdd 0 latch_low",
        "n_retime_slave retime_m ref_retime 0 0 rst_div rst_div_b vdd 0 latch_high",
        "",
        "* pump with its preset and its enable transient",
        "n_pump up dn cp_en icode0 icode1 icode2 vpre vpsel vmid vend vcp vdd 0 pump_model",
        f".model pump_model wq_pump iunit={params['icp_a'] / 3:.6e} "
        f"rpre={params['preset_tau_s'] / (params['c1_f'] + params['c2_f']):.4g} "
        f"enable_excess={PUMP_ENABLE_EXCESS} enable_at={PUMP_LEAD_CYCLES * period:.6e} "
        f"enable_tau={PUMP_ENABLE_TAU_S:.3e}",
        "",
        "* filter, R1 shorted while vpre is high, C1 drooping",
        f"r_1 vcp c1top {params['r1_ohm']:.6g}",
        f"c_1 c1top 0 {params['c1_f']:.6g}",
        f"c_2 vcp 0 {params['c2_f']:.6g}",
        f"r_3 vcp vtune {params['r3_ohm']:.6g}",
        f"c_3 vtune 0 {params['c3_f']:.6g}",
        "n_short vcp c1top vpre vdd 0 short_model",
        ".model short_model wq_switch ron=100",
        f"i_droop c1top 0 dc {params['droop_v_per_s'] * params['c1_f']:.6g}",
        "",
        "* oscillator and dividers",
        "n_vco fdiv fdiv_logic win_logic vtune b0 b1 b2 b3 vco_on rst_div skew vdd 0 vco_model",
        "n_alive vco_en alive vdd vco_on vdd 0 gate_and",
        f"v_alive alive 0 pwl({pwl([(0, 1)] + [p for a, b in run.stalls for p in ((a, 0), (b, 1))], vdd)})",
        ".model vco_model wq_phase_vco " + " ".join(vco),
        skew_source(run, fref),
        "",
        "* I/Q sensor",
        "n_sense t0 t1 t2 t3 t4 sense_en iq_cmp vdd 0 sensor_model",
        f".model sensor_model wq_iq_sensor trim_step_deg={params['trim_step_deg']:.6g} "
        f"crossing={params['trim_crossing']:.6g} offset_deg={params['sensor_offset_deg']:.6g}",
        "",
        "* stimuli",
        f"v_rst_n rst_n 0 pwl({pwl([(0, 0), (run.reset_release, 1)], vdd)})",
        f"v_standby standby 0 pwl({pwl(run.standby or [(0, 0)], vdd)})",
    ]
    for name, points in bus_events(run, fref).items():
        lines.append(f"v_{name} {name} 0 pwl({pwl(points or [(0, 0)], vdd)})")

    digital_in = " ".join(f"d_{name}" for name in INPUTS)
    digital_out = " ".join(f"q_{name}" for name in OUTPUTS)
    lines += [
        "",
        "* logic",
        f"a_in [{' '.join(INPUTS)}] [{digital_in}] adc",
        f"a_ctrl [{digital_in}] [{digital_out}] null ctrl",
        f"a_out [{digital_out}] [{' '.join(OUTPUTS)}] dac",
        f".model adc adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
        "rise_delay=1e-12 fall_delay=1e-12",
        f".model dac dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
        f"t_rise={EDGE:.3e} t_fall={EDGE:.3e}",
        f".model ctrl d_cosim delay=50e-12 simulation=\"{library}\"",
        "",
        f".ic v(vcp)={vtune_start:.4f} v(c1top)={vtune_start:.4f} v(vtune)={vtune_start:.4f}",
        "",
        ".control",
        "set num_threads=1",
    ]
    for name in ("wq_latch", "wq_gate", "wq_pump", "wq_switch", "wq_phase_vco", "wq_iq_sensor"):
        lines.append(f"pre_osdi {osdi_dir}/{name}.osdi")

    step = period / 32
    lines += [
        f"save {' '.join(name for name in ['ref', 'fdiv', 'fdiv_logic', 'vtune', 'lock', 'cal_err', 'div_rst', 'cp_en', 'vco_en', 'sense_en', 'vpre', 'vpsel', 'standby', 'rst_div', 'pfd_rst', 'up', 'dn'])} "
        + " ".join(["b0", "b1", "b2", "b3", "t0", "t1", "t2", "t3", "t4", "icode0", "icode1", "icode2"]
                   + [f"rdata{k}" for k in range(8)]),
        f"tran {step:.4e} {run.stop:.6e} 0 {step:.4e}",
        "rusage time",
        f"let band = (v(b3) * 8 + v(b2) * 4 + v(b1) * 2 + v(b0)) / {vdd}",
        f"let trim = (v(t4) * 16 + v(t3) * 8 + v(t2) * 4 + v(t1) * 2 + v(t0)) / {vdd}",
        f"let icode = (v(icode2) * 4 + v(icode1) * 2 + v(icode0)) / {vdd}",
        "let rdata = (" + " + ".join(f"v(rdata{k}) * {2 ** k}" for k in range(8)) + f") / {vdd}",
        "print length(time)",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"wrdata {data} {' '.join(WAVES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lock_time(waves, start, vdd, band=10e-12, held=10):
    """Time from `start` to lock, as the specification's cold_lock row defines it.

    Lock is the later of the lock flag rising for good and the reference-to-divider edge
    error staying within `band` of its final value, which must then hold for `held` cycles
    before the run ends. The errors are taken from the last release of div_rst before the flag
    rose, skipping any early edges that slip a cycle. Returns the lock time and its parts, all
    in seconds.
    """
    time = waves["time"]
    if waves["lock"][-1] < vdd / 2:
        raise MeasureError("the lock flag is low at the end of the run")
    flag = crossings(time, waves["lock"], vdd / 2, "rise")[-1]
    if flag < start:
        raise MeasureError("the lock flag rose before the start")

    releases = crossings(time, waves["div_rst"], vdd / 2, "fall")
    releases = releases[releases < flag]
    if len(releases) == 0:
        raise MeasureError("no release of div_rst before the lock flag")
    ref_edges = crossings(time, waves["ref"], vdd / 2, "rise")
    div_edges = crossings(time, waves["fdiv"], vdd / 2, "rise")
    div_edges = div_edges[div_edges > releases[-1]]
    if len(div_edges) < 2:
        raise MeasureError("fewer than two divider edges after the release")

    for skip in range(0, len(div_edges) - 1):
        try:
            errors = edge_errors(ref_edges, div_edges[skip:])
        except MeasureError:
            continue
        break
    else:
        raise MeasureError("divider and reference edges never pair cycle by cycle")
    paired = div_edges[skip:] - errors
    settled = settling_time(paired, errors, band)
    if np.count_nonzero(paired >= settled) < held:
        raise MeasureError(f"the edge error is not settled for {held} cycles before the end")
    return {"lock_s": max(flag, settled) - start, "flag_s": flag - start,
            "settled_s": settled - start, "final_error_s": float(errors[-1])}
