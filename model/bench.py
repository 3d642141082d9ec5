import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import boost, cell, devices, population, screen, statistics  # noqa: E402
from model.statistics import SamplingError  # noqa: E402
from ricbo import spice, waveform, wlcore_boost  # noqa: E402

TEST_TEMP = 25.0             # boosted read, C
CELLS = 200                  # transistor population for the field agreement
SAMPLING_SEED = 20240        # importance and plain draws
WEAK_SAMPLES = 1600          # importance lines, both lobes
PLAIN_SAMPLES = 2000         # plain draws for overkill
MIN_EFFECTIVE = 1000         # effective weak samples that the estimate needs
SHIFT_SCALES = np.linspace(0.7, 1.25, 12)       # shifted population, fraction of the weak point
FLIP_TARGETS = np.linspace(0.024, -0.040, 17)   # boosted SNM of the skewed flip cells, V
SCAN_SCALES = np.linspace(0.0, 1.6, 41)
FAST_STEP = 0.01             # sweep step of the sampled model cells, V
CURVATURE_STEP = 3.0         # difference step for the limit surface's curvature, sigma


# BLOCK RUNS

def sweep_run(env, temp, name):
    """DC sweeps of the half-cell's devices at one temperature, mismatch off, and their fits."""
    circuit, control = devices.sweep_lines(env["vdd"], name)
    deck = "\n".join(["* model: device sweeps at %g C" % temp, ".include %s" % env["header"].resolve(),
                      ".temp %g" % temp, ".include %s" % env["netlist"].resolve(), ""] + circuit
                     + ["", ".control", "set num_threads=1"] + control + [".endc", ".end", ""])
    log = spice.run(deck, env["dir"], name)
    population.check_temperature(log, temp, name)
    data = devices.read_sweeps(env["dir"], name, env["vdd"])
    nominal = population.read_echoes(log, ["%s_%s_delvto" % (name, device) for device, _ in devices.DEVICES])
    fits, errors = {}, {}
    for device, _ in devices.DEVICES:
        fits[device], errors[device] = devices.fit(*data[device], temp)
    corner = cell.Corner(fits["xpu"], fits["xpd"], fits["xpg"], temp, env["vdd"])
    return corner, dict(zip(cell.DEVICES, nominal)), errors


def booster_run(env, units, unit_size, extra):
    deck = boost.deck(env["header"], env["netlist"], env["vdd"], TEST_TEMP, unit_size)
    log = spice.run(deck, env["dir"], "boost_terms")
    population.check_temperature(log, TEST_TEMP, "boost_terms")
    return boost.terms(env["dir"], env["vdd"], units, unit_size, extra)


def field_run(env, cells, name, offsets=None):
    table = name + ".txt"
    log = spice.run(population.field_deck(env["header"], env["netlist"], env["vdd"], env["temp"], cells, table,
                                          offsets), env["dir"], name)
    return population.field_results(env["dir"], log, table, cells, env["vdd"], env["temp"])


def flip_run(env, lift, skews, fixed, states):
    table = "flip.txt"
    deck, names = population.flip_deck(env["header"], env["netlist"], env["vdd"], TEST_TEMP, lift, skews, fixed,
                                       states, table)
    log = spice.run(deck, env["dir"], "flip")
    population.check_temperature(log, TEST_TEMP, "flip")
    return population.flip_results(env["dir"], log, table, names, states, env["vdd"])


# MODEL SPACE
# A cell is six standard normals, one a device; times the device's sigma they are its
# threshold magnitude shift.

def mirror(points):
    """The same cell with its half-cells swapped, so each lobe's weak point maps to the other's."""
    points = np.atleast_2d(points)
    return np.hstack([points[:, 3:], points[:, :3]])


def to_delvto(shifts):
    return np.where(cell.PFET, -shifts, shifts)


def main():
    env = spice.environment()
    vdd, field_temp = env["vdd"], env["temp"]
    sizes = devices.halfcell_sizes(env["netlist"])
    coefficients = cell.kit_coefficients(env["header"])
    half_sigma = [cell.sigma(coefficients[devices.KINDS[device]], *sizes[device], nfet=devices.KINDS[device] == "nfet")
                  for device in cell.DEVICES]
    sigma = np.tile(half_sigma, 2)
    units, unit_size, extra = boost.coupling(env["netlist"])

    # BLOCK RUNS, TWO PROCESSES AT A TIME
    with ThreadPoolExecutor(max_workers=2) as pool:
        core_job = pool.submit(wlcore_boost.measure_boost, env["header"], env["netlist"], env["dir"], vdd, TEST_TEMP)
        field_sweeps = pool.submit(sweep_run, env, field_temp, "sweep_field")
        test_sweeps = pool.submit(sweep_run, env, TEST_TEMP, "sweep_test")
        booster_job = pool.submit(booster_run, env, units, unit_size, extra)
        population_job = pool.submit(field_run, env, CELLS, "population")
        field, field_nominal, field_errors = field_sweeps.result()
        test, test_nominal, test_errors = test_sweeps.result()
        terms, unit = booster_job.result()
        core = core_job.result()
        transistor_snm, draws = population_job.result()

    if test_nominal != field_nominal:
        raise spice.SimulationError("the swept devices' delvto differs between temperatures")
    nominal = np.tile([field_nominal[device] for device in cell.DEVICES], 2)

    # BOOST
    lift = boost.boost(terms)
    # boost_error compares the model with the lowest lift of WL above VDD over the core's
    # stress window (wlcore_boost), the figure the SNM population takes its boost from.
    core_lift = core["boost_low_mv"] * 1e-3

    # FIELD AGREEMENT ON THE SAME DRAWS
    model_snm = cell.margin(field, vdd, cell.threshold_shift(draws, nominal))

    # The population's own draws must show the kit's sigma that the model samples from.
    drawn_sigma = np.std(draws - nominal, axis=0, ddof=1)
    if np.any(np.abs(drawn_sigma / sigma - 1) > 0.2):
        raise spice.SimulationError("drawn threshold sigma %s mV against the kit's %s mV"
                                    % (np.round(1e3 * drawn_sigma, 2), np.round(1e3 * sigma, 2)))

    # WEAK POINTS
    def field_lobe(points):
        return cell.lobes(field, vdd, points * sigma)[:, 0] - screen.WEAK_FIELD_SNM

    # The weak point lies tens of sigma out, so a one-sigma difference step stays linear and
    # keeps the gradient clear of the butterfly grid's quantisation.
    weak_point = statistics.most_probable_point(field_lobe, len(sigma), step=1.0, tolerance=0.01)
    centres = np.vstack([weak_point, mirror(weak_point)])
    beta = float(np.linalg.norm(weak_point))

    # SHIFTED CELLS AND FLIP CELLS
    shifted = np.vstack([np.outer(SHIFT_SCALES, centre) for centre in centres])
    shifted_states = np.repeat([0, 1], SHIFT_SCALES.size)
    scan = cell.margin(test, vdd + lift, np.outer(SCAN_SCALES, weak_point) * sigma, FAST_STEP)
    flip_scales = screen.targets(SCAN_SCALES, scan, FLIP_TARGETS)
    skews = to_delvto(np.outer(flip_scales, weak_point) * sigma)

    with ThreadPoolExecutor(max_workers=1) as pool:
        def transistors():
            snm, total = field_run(env, shifted.shape[0], "shifted", to_delvto(shifted * sigma))
            flips, flip_delvto = flip_run(env, lift, skews, total,
                                          np.concatenate([np.zeros(len(skews), dtype=int), shifted_states]))
            return snm, total, flips, flip_delvto
        transistor_job = pool.submit(transistors)

        # IMPORTANCE SAMPLES BEYOND BOTH WEAK POINTS (model, while the transistors run)
        rng = np.random.default_rng(SAMPLING_SEED)
        lobes = []
        for lobe, centre in enumerate(centres):
            def limit(points, lobe=lobe):
                return cell.lobes(field, vdd, points * sigma)[:, lobe] - screen.WEAK_FIELD_SNM
            lobes.append(statistics.line_samples(limit, centre, WEAK_SAMPLES // 2, rng, CURVATURE_STEP))
        samples, weak, log_weights = (np.concatenate(parts) for parts in zip(*lobes))
        boosted = np.full(len(samples), np.inf)
        boosted[weak] = cell.margin(test, vdd + lift, samples[weak] * sigma, FAST_STEP)

        # PLAIN DRAWS
        plain = rng.standard_normal((PLAIN_SAMPLES, len(sigma)))
        plain_boosted = cell.margin(test, vdd + lift, plain * sigma, FAST_STEP)
        plain_field = cell.margin(field, vdd, plain * sigma, FAST_STEP)

        shifted_snm, shifted_delvto, flips, flip_delvto = transistor_job.result()

    # FLIP THRESHOLD FROM THE SKEWED CELLS
    skewed = len(skews)
    skew_snm = cell.margin(test, vdd + lift, cell.threshold_shift(flip_delvto[:skewed], nominal))
    threshold = screen.flip_threshold(skew_snm, flips[:skewed])

    # DETECTION AND OVERKILL
    detection = statistics.estimate(weak, boosted < threshold, log_weights)
    if detection.effective < MIN_EFFECTIVE:
        raise SamplingError("only %.0f effective weak samples, not %d" % (detection.effective, MIN_EFFECTIVE))
    rejected = plain_boosted < threshold
    plain_weak = plain_field < screen.WEAK_FIELD_SNM
    overkill, overkill_high = statistics.overkill(rejected, plain_weak)
    np.savetxt(Path(env["dir"]) / "model_snm.csv", 1e3 * np.column_stack([plain_field, plain_boosted]),
               fmt="%.3f", delimiter=",", header="field_mv,boosted_mv", comments="")

    # TAIL CHECK ON THE SHIFTED CELLS
    shifts = cell.threshold_shift(shifted_delvto, nominal)
    model_weak = cell.margin(field, vdd, shifts) < screen.WEAK_FIELD_SNM
    model_detected = cell.margin(test, vdd + lift, shifts) < threshold
    transistor_weak = shifted_snm < screen.WEAK_FIELD_SNM
    transistor_detected = flips[skewed:]
    agree = (model_weak == transistor_weak) & (model_detected == transistor_detected)

    figures = {
        "detected_pct": 100 * detection.fraction,
        "detected_low95_pct": 100 * detection.low95,
        "weak_effective": detection.effective,
        "weak_point_sigma": beta,
        "overkill_pct": 100 * overkill,
        "overkill_high95_pct": 100 * overkill_high,
        "field_error_mv": 1e3 * abs(model_snm.mean() - transistor_snm.mean()),
        "model_field_mean_mv": 1e3 * model_snm.mean(),
        "transistor_field_mean_mv": 1e3 * transistor_snm.mean(),
        "boost_error_mv": 1e3 * abs(lift - core_lift),
        "model_boost_mv": 1e3 * lift,
        "core_boost_mv": 1e3 * core_lift,
        "ctot_ff": 1e15 * terms.ctot,
        "cc_ff": 1e15 * terms.cc,
        "cc_units": units,
        "cc_unit_ff": 1e15 * unit,
        "cc_wiring_ff": 1e15 * extra,
        "q_release_fc": 1e15 * terms.q_release,
        "c_wordline_ff": 1e15 * terms.c_wordline,
        "v1_v": terms.v1,
        "droop_mv": 1e3 * terms.droop,
        "flip_threshold_mv": 1e3 * threshold,
        "tail_calls_agree": int(np.count_nonzero(agree)),
        "tail_cells": int(agree.size),
        "tail_weak_transistor": int(np.count_nonzero(transistor_weak)),
        "tail_detected_transistor": int(np.count_nonzero(transistor_detected)),
    }
    for index, device in enumerate(cell.DEVICES):
        name = device[1:]
        figures["sigma_%s_mv" % name] = 1e3 * sigma[index]
        figures["drawn_sigma_%s_mv" % name] = 1e3 * np.mean(drawn_sigma[[index, index + 3]])
        figures["fit_error_field_%s_pct" % name] = 100 * field_errors[device]
        figures["fit_error_test_%s_pct" % name] = 100 * test_errors[device]
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise spice.SimulationError("no finite value for %s" % ", ".join(bad))

    print("tail_calls_agree: %d of %d shifted cells (weak and detected calls, model against transistors)"
          % (figures["tail_calls_agree"], figures["tail_cells"]))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waveform.MeasureError, ValueError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
