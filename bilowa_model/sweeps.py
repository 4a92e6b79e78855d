"""Bit-error, false-wake and 10 kbps sweeps on the chain model."""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bilowa_measure import (
    OutputError,
    chip_margin,
    chip_pwl,
    count_errors,
    decide_bits,
    error_rate,
    manchester_chips,
    noise_samples,
    power_at_rate,
    read_wave,
    sample_chips,
    toggle_rate,
    worst,
    write_filesource,
)

from .bench import fit_blocks, write_params
from .spice import ROOT, place, place_osdi, run

RUNS = ROOT / "build" / "sweeps" / "model" / "spec" / "model"
OUT = ROOT / "build" / "sweeps"
CORNERS = {"typ": (1.2, 27.0), "slow": (1.08, 0.0)}

NOISE_STEP = 200e-9
EDGE = 50e-9
FRACTION = 0.9
SETTLE = 300e-6

BER_POWERS = [-60.0 + 2 * k for k in range(11)]
BER_BITS = 1000
BER_TARGET = 1e-3
IDLE_TIME = 20e-3
LOW_RATE_DBM = -45.0


def watts(power_dbm):
    return 1e-3 * 10 ** (power_dbm / 10)


def runs(corner):
    """The model bench's run folders of a corner: the nominal one, then each sample in order."""
    folders = [RUNS / corner] + sorted(RUNS.glob(f"{corner}_sample_*"),
                                       key=lambda path: int(path.name.rsplit("_", 1)[1]))
    missing = [folder for folder in folders if not (folder / "stages.log").is_file()]
    if missing or len(folders) < 2:
        raise OutputError(f"model runs missing under {RUNS} for {corner}, run make model-samples")
    return folders


def input_noise(params):
    """White and 1 Hz flicker densities referred to det, detector and stages together."""
    white = params["detector"]["white"] ** 2
    flicker = params["detector"]["flicker"] ** 2
    gain = 1.0
    for stage in params["stages"]:
        white += stage["white"] ** 2 / gain**2
        flicker += stage["flicker"] ** 2 / gain**2
        gain *= stage["gain"]
    return math.sqrt(white), math.sqrt(flicker)


def write_inputs(params, supply, folder, points, stop, seed, noisy=True):
    """Place the model, its parameters, the carrier power, the seeded noise and the time step."""
    folder.mkdir(parents=True, exist_ok=True)
    place_osdi(folder)
    write_params(params, supply, folder / "params.spice")

    # Stimulus, noise and time step
    with open(folder / "power.txt", "w") as handle:
        for time, value in points:
            handle.write(f"{time:.9e} {value:.6e}\n")
        handle.write(f"{stop + 1e-6:.9e} {points[-1][1]:.6e}\n")
    count = int(math.ceil(stop / NOISE_STEP)) + 2
    white, flicker = input_noise(params) if noisy else (0.0, 0.0)
    samples = noise_samples(seed, count, NOISE_STEP, white, flicker) if noisy else np.zeros(count)
    write_filesource(folder / "noise.txt", NOISE_STEP, samples)
    grid = 0.1e-6
    (folder / "timing.spice").write_text(f".tran {grid:g} {stop:.9g} 0 {NOISE_STEP:g}\n")


def simulate(params, supply, folder, points, stop, seed, noisy=True):
    """Run the chain model on a PWL of carrier power, with seeded noise at det; return the wake wave."""
    write_inputs(params, supply, folder, points, stop, seed, noisy)
    place("model/chain_bits.sp", folder)
    run("chain_bits.sp", folder, minutes=60)
    return read_wave(folder / "wake.txt")


def keyed(blocks, chip_time):
    """PWL points and chip list for (power_dbm, chips) blocks after SETTLE, each followed by a space."""
    points = [(0.0, 0.0)]
    start = SETTLE
    spans = []
    for power_dbm, chips in blocks:
        pwl = chip_pwl(chips, chip_time, watts(power_dbm), EDGE, start)
        points += [point for point in pwl if point[0] > points[-1][0]]
        spans.append((start, chips))
        start += (len(chips) + 20) * chip_time
        points.append((start - 20 * chip_time + EDGE, 0.0))
    return points, spans, start


def ber(corner, sample_folder, out, seed):
    """Bit-error rate at each power of BER_POWERS for one model run."""
    supply, temp = CORNERS[corner]
    params = fit_blocks(sample_folder, temp)
    rng = np.random.default_rng(seed)
    sent = [rng.integers(0, 2, BER_BITS).tolist() for _ in BER_POWERS]
    blocks = [(power, manchester_chips(bits)) for power, bits in zip(BER_POWERS, sent)]
    points, spans, stop = keyed(blocks, 5e-6)
    times, wake = simulate(params, supply, out, points, stop, seed)

    rates = []
    for (start, chips), bits in zip(spans, sent):
        levels = sample_chips(times, wake, len(chips), 5e-6, start, FRACTION)
        rates.append(error_rate(count_errors(bits, decide_bits(levels, supply / 2)), len(bits)))
    return rates


def false_wake(corner, sample_folder, out, seed):
    """Toggles per second of the raw wake bit at rest."""
    supply, temp = CORNERS[corner]
    params = fit_blocks(sample_folder, temp)
    stop = SETTLE + IDLE_TIME
    times, wake = simulate(params, supply, out, [(0.0, 0.0)], stop, seed)
    keep = times >= SETTLE
    return toggle_rate(times[keep], wake[keep], 0.3 * supply, 0.7 * supply)


def low_rate(corner, sample_folder, out):
    """Least chip margin of 10 kbps data after 2 ms of marks and after 2 ms of spaces, without noise."""
    supply, temp = CORNERS[corner]
    params = fit_blocks(sample_folder, temp)
    chip = 50e-6
    data = manchester_chips([1, 0] * 10)
    blocks = [(LOW_RATE_DBM, [1] * 40 + data), (LOW_RATE_DBM, [0] * 40 + data)]
    points, spans, stop = keyed(blocks, chip)
    times, wake = simulate(params, supply, out, points, stop, 0, noisy=False)

    margins, errors = [], 0
    for start, chips in spans:
        levels = sample_chips(times, wake, len(chips), chip, start, FRACTION)[40:]
        margins.append(chip_margin(levels, chips[40:], supply))
        errors += count_errors([1, 0] * 10, decide_bits(levels, supply / 2))
    return min(margins), errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bilowa_model.sweeps")
    parser.add_argument("sweep", choices=["ber", "false-wake", "low-rate"])
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once")
    args = parser.parse_args(argv)
    results = {}
    try:
        if args.sweep == "ber":
            for corner in ("typ", "slow"):
                folders = runs(corner)

                # Run every sample, each with its own noise seed
                def one(item):
                    index, folder = item
                    print(f"sweep: ber {corner} {folder.name}", flush=True)
                    rates = ber(corner, folder, OUT / "ber" / folder.name, seed=index)
                    power = power_at_rate(BER_POWERS, rates, BER_TARGET)
                    print(f"sweep: {folder.name} power for {BER_TARGET:g} = {power}", flush=True)
                    return {"run": folder.name, "seed": index, "rates": rates, "power_dbm": power}

                with ThreadPoolExecutor(args.jobs) as pool:
                    table = list(pool.map(one, enumerate(folders)))
                samples = [row for row in table[1:]]
                if any(row["power_dbm"] is None for row in samples):
                    raise OutputError(f"a sample at {corner} never reaches {BER_TARGET:g}")
                index, value = worst([row["power_dbm"] for row in samples], "max")
                results[corner] = {"runs": table, "worst": samples[index]["run"], "worst_power_dbm": value}
                print(f"ber_{corner}_nominal_dbm = {table[0]['power_dbm']}")
                print(f"ber_{corner}_worst_dbm = {value:.3f} ({samples[index]['run']})")
        elif args.sweep == "false-wake":
            for corner in ("typ", "slow"):
                folder = runs(corner)[0]
                print(f"sweep: false-wake {corner} {folder.name}", flush=True)
                rate = false_wake(corner, folder, OUT / "false_wake" / folder.name, seed=0)
                results[corner] = {"run": folder.name, "seed": 0, "toggles_per_s": rate}
                print(f"false_wake_{corner}_per_s = {rate:.1f}")
        else:
            for corner in ("typ", "slow"):
                folders = runs(corner)
                if corner == "typ":
                    folders = folders[:1]

                def one(folder):
                    print(f"sweep: low-rate {corner} {folder.name}", flush=True)
                    margin, errors = low_rate(corner, folder, OUT / "low_rate" / folder.name)
                    print(f"sweep: {folder.name} margin {margin:.4f}, {errors} bit errors", flush=True)
                    return {"run": folder.name, "margin": margin, "errors": errors}

                with ThreadPoolExecutor(args.jobs) as pool:
                    table = list(pool.map(one, folders))
                picked = table[1:] or table
                index, value = worst([row["margin"] for row in picked], "min")
                results[corner] = {"runs": table, "worst": picked[index]["run"], "worst_margin": value}
                print(f"low_rate_{corner}_margin = {value:.4f} ({picked[index]['run']})")
    except (OutputError, ValueError) as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1

    target = OUT / f"{args.sweep}.json"
    target.write_text(json.dumps(results, indent=1) + "\n")
    print(f"sweep: wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
