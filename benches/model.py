#!/usr/bin/env python3
"""Block measurements at the corner, the fitted loop, the spur and the logic's lock runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, lock_runs, noise, trim_step  # noqa: E402
from wolquad import measure  # noqa: E402

PUMP_CODES = range(8)

# The jitter rows are judged at the slow corners, and tt gives the phase-noise plot. At ff_cold
# the kicked swing returns in about 1.8 ns, too slowly for kicks six periods apart.
NOISE_CORNERS = ("tt", "ss_hot", "ss_cold")


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def measure_blocks(corner, timer, full_table, trim):
    target = fit.N_DIV * fit.FREF
    with timer.part("search"):
        search_band, search = fit.band_search(corner)
    for code, frequency in sorted(search.items()):
        figure(f"search_band_{code}_ghz", frequency / 1e9)
    print(f"search_lock_band = {search_band}")

    # The preset's voltages come from the ladder before the step, so a short run gives vend
    # for the band choice. The time constant is read later with the measured varactor load.
    with timer.part("ladder"):
        ladder = fit.ladder(corner)

    # The search ends one band higher unless the band it fitted is already above the target,
    # and its vend race keeps that band unless it still runs above 2.5 GHz at vend. Only the
    # band where the calibration locks is read at 0.4 and 1.3 V. The logic's races read every
    # other band at vmid, where the search measured it, so the rest of the table is filled from
    # the measured rows (lock_figures refuses a lock in a filled band). The band below is read
    # too when the vend race is too close to call.
    upper = lock_runs.upper_band(search_band, search, target)
    points = fit.table_points(upper, full_table)
    with timer.part("table"):
        table = fit.band_table(corner, points, "table", known=search)
        band = lock_runs.calibration_band(table, search_band, upper, ladder["vend"], target)
        at_vend = lock_runs.tuning_curve(table[upper], ladder["vend"])
        if band != upper or (upper != search_band and lock_runs.race_is_close(at_vend, target)):
            table = fit.band_table(corner, fit.table_points(search_band), "table_below",
                                   known=search, table=table)
    band, vtune = lock_runs.calibration_point(table, search_band, upper, ladder["vend"], target)
    measured = sorted(lock_runs.measured_rows(table))
    print(f"band table: bands {measured} at 0.4, 0.85 and 1.3 V, searched bands {sorted(search)} "
          "at 0.85 V, the rest not measured")
    print(f"lock_band = {band}")
    figure("lock_vtune_v", vtune)
    print(f"the calibration's band: the lowest above {target / 1e9:.1f} GHz at vmid is {upper}, "
          f"which runs at {at_vend / 1e9:.4f} GHz "
          f"at vend ({ladder['vend']:.4f} V), so the logic keeps band {band}; every figure below "
          "is taken there")

    with timer.part("oscillator"):
        oscillator = fit.oscillator_at_lock(corner, band, vtune)
    figure("kvco_mhz_per_v", oscillator["kvco"] / 1e6, 2)
    not_measured = dict(fit.NOT_MEASURED)
    if oscillator["div_latency"] is None:
        not_measured["div_latency_s"] = oscillator["div_latency_missing"]
        print(f"divider latency not measured: {oscillator['div_latency_missing']}")
    else:
        figure("div_latency_ps", oscillator["div_latency"] * 1e12, 1)
    figure("ref_replica_ps", oscillator["ref_replica"] * 1e12, 1)
    figure("retime_delay_ps", oscillator["retime_delay"] * 1e12, 1)
    if oscillator["release_error"] is not None:
        figure("release_error_ps", oscillator["release_error"] * 1e12, 1)
    figure("c_varactor_ff", oscillator["c_varactor"] * 1e15, 1)

    step = crossing = None
    if trim:
        # a failed trim reading leaves the typical values to the lock runs, which barely feel them
        with timer.part("trim"):
            try:
                leads, drifts = trim_step.measure_leads(corner, band, vtune)
                for code in sorted(leads):
                    figure(f"trim_lead_{code}_deg", leads[code], 3)
                    print(f"trim code {code}: the lead moves {drifts[code]:+.3f} deg from the "
                          "first to the second half of the window")
                step, crossing = trim_step.step_and_crossing(leads)
                figure("trim_step_deg", step, 3)
                figure("trim_crossing", crossing, 2)
                not_measured.pop("trim_step_deg", None)
            except (fit.FitError, measure.MeasureError) as error:
                print(f"trim step not measured: {error}")
                not_measured["trim_step_deg"] = f"the trim reading failed: {error}"

    # the slope that the calibration could read from its races at vend and vmid
    low, middle = table[band][0], table[band][1]
    figure("kvco_cal_mhz_per_v", (middle - low) / (0.85 - 0.4) / 1e6, 2)

    with timer.part("pump"):
        up, down = fit.pump_current(corner, vtune)
    icp = (up + down) / 2
    figure("icp_up_ua", up * 1e6, 2)
    figure("icp_dn_ua", down * 1e6, 2)
    figure("icp_ua", icp * 1e6, 2)
    figure("icp_mismatch_pct", 100 * (up - down) / icp, 2)

    with timer.part("filter"):
        values, worst = fit.filter_values(corner)
    figure("r1_kohm", values["r1"] / 1e3, 3)
    figure("c1_pf", values["c1"] * 1e12, 3)
    figure("c2_pf", values["c2"] * 1e12, 4)
    figure("r3_kohm", values["r3"] / 1e3, 3)
    figure("c3_mim_pf", values["c3"] * 1e12, 4)
    figure("filter_fit_error_pct", 100 * worst, 3)

    c_varactor = oscillator["c_varactor"]
    with timer.part("spur"):
        spur = fit.reference_spur(corner, vtune, c_varactor, oscillator["kvco"],
                                  oscillator["ref_replica"], icp)
    figure("static_error_ps", spur["static_error"] * 1e12, 2)
    figure("ripple_uv", spur["ripple"] * 1e6, 3)
    figure("pfd_reset_ps", spur["pfd_reset"] * 1e12, 1)

    with timer.part("preset"):
        preset = fit.preset(corner, c_varactor)
    figure("vmid_v", preset["vmid"])
    figure("vend_v", preset["vend"])
    figure("preset_tau_ns", preset["tau"] * 1e9, 1)

    c_total = values["c1"] + values["c2"] + values["c3"] + c_varactor
    with timer.part("droop"):
        droop, leak = fit.droop(corner, band, vtune, c_total)
    figure("leak_pa", leak * 1e12, 3)
    figure("droop_mv_per_ms", droop, 5)

    params = {
        "fref_hz": fit.FREF, "n_div": fit.N_DIV, "band_table_hz": table,
        "kvco_hz_per_v": oscillator["kvco"], "lock_band": band, "lock_vtune_v": vtune,
        "icp_a": icp, "r1_ohm": values["r1"], "c1_f": values["c1"], "c2_f": values["c2"],
        "r3_ohm": values["r3"], "c3_f": values["c3"] + c_varactor,
        "vmid_v": preset["vmid"], "vend_v": preset["vend"],
        "div_latency_s": oscillator["div_latency"], "ref_replica_s": oscillator["ref_replica"],
        "retime_delay_s": oscillator["retime_delay"], "pfd_reset_s": spur["pfd_reset"],
        "preset_tau_s": preset["tau"], "droop_v_per_s": droop,
        "trim_step_deg": step, "trim_crossing": crossing, "sensor_offset_deg": None,
        "vdd_v": corner.vdd,
        "not_measured": not_measured,
    }
    return params, spur, oscillator.get("ref_replica"), c_varactor


def lock_figures(corner, params, ref_replica, timer):
    """The logic in d_cosim around the model at this corner's values: cold lock and relock."""
    if params["div_latency_s"] is None:
        print("cold_lock_us and relock_us not computed: the divider latency was not measured at "
              f"this corner ({params['not_measured']['div_latency_s']}), and the loop cannot "
              "lock on transistors without divider edges", flush=True)
        return
    if ref_replica is None:
        print("the detector has no replica of the divider's release path: ref_replica_s = 0")
        ref_replica = 0.0

    droop = lock_runs.standby_droop(params["droop_v_per_s"])
    print(f"droop in the logic's runs: {droop:.3f} V/s, the larger of this corner's "
          f"{abs(params['droop_v_per_s']):.3f} V/s and {lock_runs.FF_HOT_DROOP_V_PER_S} V/s "
          "(benches/cp_droop_tt.sp at ff, 1.89 V and 125 C), "
          "as a loss from C1 in both runs, so the relock run repeats the cold lock exactly")
    deck, notes = lock_runs.deck_params(params, ref_replica, droop)
    for note in notes:
        print(note)
    print("the trim values set only which trim code is found, and the search takes 96 reference "
          "cycles whatever it finds (80 when it ends on code 31), so they barely move either lock time")

    folder = corner.workdir / "lock_runs"
    with timer.part("cold_lock"):
        cold = lock_runs.cold_lock(deck, folder)
    if cold["band"] not in lock_runs.measured_rows(params["band_table_hz"]):
        raise lock_runs.LockRunError(f"the logic locked in band {cold['band']}, whose tuning "
                                     "curve was filled and not measured")
    print(f"cold lock: flag {cold['flag_s'] * 1e6:.3f} us, edge error settled "
          f"{cold['settled_s'] * 1e6:.3f} us, final error {cold['final_error_s'] * 1e12:+.1f} ps, "
          f"band {cold['band']}, trim {cold['trim']}, icode {cold['icode']}, "
          f"vtune {cold['vtune_v']:.4f} V")
    figure("cold_lock_us", cold["lock_s"] * 1e6, 3)
    if cold["band"] != params["lock_band"]:
        print(f"the logic in d_cosim ends in band {cold['band']}, not in band "
              f"{params['lock_band']} where the figures above were taken")

    with timer.part("relock"):
        again = lock_runs.relock(deck, folder, cold["lock_s"])
    print(f"relock: standby {again['standby_s'] * 1e6:.2f} us (refresh register at its reset "
          f"value {lock_runs.REFRESH_DEFAULT}), droop over it {droop * again['standby_s'] * 1e3:.3f} mV, "
          f"vtune moved {again['vtune_drift_v'] * 1e3:+.3f} mV, divider latency "
          f"{deck['div_latency_s'] * 1e12:.1f} ps, replica {deck['ref_replica_s'] * 1e12:.1f} ps")
    print(f"relock: flag {again['flag_s'] * 1e6:.3f} us, edge error settled "
          f"{again['settled_s'] * 1e6:.3f} us, final error {again['final_error_s'] * 1e12:+.1f} ps, "
          f"band {again['band']}, trim {again['trim']}, icode {again['icode']}"
          + (", calibration rerun after the release" if again["recalibrated"] else ""))
    figure("relock_us", again["lock_s"] * 1e6, 3)


def noise_figures(corner, params, spur, c_varactor, timer):
    """Random jitter at the lock point from device noise and sensitivities, by source."""
    if corner.name not in NOISE_CORNERS:
        print(f"random jitter not estimated at {corner.name}: the noise budget runs at "
              f"{', '.join(NOISE_CORNERS)}, where the jitter rows are judged and its charge kicks "
              "are spaced for the swing's recovery")
        return
    with timer.part("noise"):
        simulated = noise.simulate(corner, params, spur, c_varactor)
    result = noise.budget(simulated, params, spur)
    isf = result["isf"]
    print(f"QVCO charge kicks: {noise.KICKS} pairs of {noise.KICK_CHARGE * 1e15:.0f} fC, "
          f"{noise.KICK_SPACING} periods apart and read from {noise.KICK_SETTLE} periods after "
          f"each; the swing returns with {isf['recovery'] * 1e9:.2f} ns, the fits leave "
          f"{isf['residual'] * 1e3:.4f} mrad, the sensitivity is "
          f"{np.sqrt(np.mean(isf['per_coulomb'] ** 2)) * 1e-15 * 1e3:.4f} mrad/fC rms and "
          f"{np.mean(isf['per_coulomb']) * 1e-15 * 1e3:+.4f} mrad/fC mean")
    steering = result["steering"]
    print(f"QVCO frequency against its bias: {steering['nb'] / 1e6:+.1f} MHz/V on nb, "
          f"{steering['vcas'] / 1e6:+.1f} MHz/V on vcas; the pump's legs steer into vcp for "
          f"{100 * result['duty']:.2f} % of each reference cycle")
    for group, level in sorted(result["groups_1mhz"].items(), key=lambda item: -item[1]):
        print(f"QVCO phase noise at 1 MHz from its {group}: {level:.1f} dBc/Hz")
    edges = result["edges"]
    print(f"edge jitter: reference path of the detector {edges['reference'] * 1e15:.1f} fs, its "
          f"fdiv path {edges['fdiv'] * 1e15:.1f} fs, dividers {edges['dividers'] * 1e15:.1f} fs")
    for name, sigma in result["stages"].items():
        print(f"  edge at {name}: {sigma * 1e15:.1f} fs")
    for name, share in result["details"].items():
        print(f"jitter from {name}: {share * 1e12:.4f} ps")
    print(noise.ESTIMATE)
    figure("p_vco_mw", result["power"] * 1e3, 2)
    figure("pn_vco_1mhz_dbc", result["pn_1mhz"], 2)
    figure("pn_vco_3mhz_dbc", result["pn_3mhz"], 2)
    figure("fom_vco_dbc", result["fom"], 2)
    for source in noise.SOURCES:
        figure(f"rj_{source}_ps", result["shares"][source] * 1e12, 4)
    figure("rj_ps", result["rj"] * 1e12, 4)
    path = noise.write_spectra(result, corner.workdir / "noise_spectra.csv")
    print(f"phase noise by source written to {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full-table", action="store_true",
                        help="measure all 16 bands at 0.4, 0.85 and 1.3 V (about 44 more points)")
    parser.add_argument("--trim-step", action="store_true",
                        help="read the I/Q trim step from two QVCO runs (2 to 4 min more)")
    args = parser.parse_args(argv)

    corner = fit.Corner()
    timer = fit.Timer()
    try:
        params, spur, ref_replica, c_varactor = measure_blocks(corner, timer, args.full_table,
                                                               args.trim_step)
        path = fit.write_params(params, corner.workdir / "model_params.json")
        fit.load_params(path)
        print(f"parameters written to {path}")

        figures = fit.loop_figures(params)
        figure("crossover_mhz", figures["crossover_mhz"], 3)
        figure("bw_mhz", figures["bw_mhz"], 3)
        figure("pm_deg", figures["pm_deg"], 2)
        figure("spur_dbc", spur["spur"], 2)

        print("pump code against the linear model, Icp scaled from the measured icode 2 current:")
        for code in PUMP_CODES:
            scaled = fit.loop_figures(params, icp=params["icp_a"] * (code + 1) / (fit.ICODE + 1))
            print(f"  icode {code}: bandwidth {scaled['bw_mhz']:.3f} MHz, "
                  f"margin {scaled['pm_deg']:.2f} deg")

        # a code chosen from Kvco near the lock vtune, which the logic does not do yet
        code = fit.pump_code(params["kvco_hz_per_v"])
        chosen = fit.loop_figures(params, icp=params["icp_a"] * (code + 1) / (fit.ICODE + 1))
        print(f"rule_icode = {code}")
        figure("rule_bw_mhz", chosen["bw_mhz"], 3)
        figure("rule_pm_deg", chosen["pm_deg"], 2)

        lock_figures(corner, params, ref_replica, timer)
        noise_figures(corner, params, spur, c_varactor, timer)
    except (fit.FitError, measure.MeasureError, lock_runs.LockRunError, ValueError) as error:
        print(f"model: {error}", flush=True)
        return 1
    print("total_time_s = " + f"{sum(timer.times.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
