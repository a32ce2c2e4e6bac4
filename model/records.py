#!/usr/bin/env python3
"""Model records for the datasheet (make model-records): doc/model_records.rst and CSV files under build/records."""

import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/romvik_model.sv", "model/sweep_tb.sv", "model/sweep_crest.sv", "rtl/romvik_seq.sv"]
PARAMS = "model/params_tt.txt"
OUTPUT = "doc/model_records.rst"

COIL_L = 6.37e-6
COIL_C = 39.8e-12
BOND_H = 1e-9
LIVE_RATIO = 0.9
STEP_LIMIT_MV = 25.0
MATCH_LIMIT_PCT = 3.0

RP_STEPS = [1200 + 100 * i for i in range(13)]
GRID_MHZ = list(range(7, 15))
GRID_Q = list(range(3, 9))

DRAWS = 2000
SEED_INDEPENDENT = 1
SEED_COVARIANCE = 2
FIGURES = ("amp_fake_mv", "amp_live_mv", "delta_mv", "crest_fake_mv", "crest_live_mv")
BENCH_FIGURES = ("delta_mv", "transistor_amp_fake_mv", "transistor_amp_live_mv", "amp_error_pct")


class RecordError(Exception):
    pass


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError("git {}: {}".format(" ".join(arguments), result.stderr.strip()))
    return result.stdout.strip()


def commit():
    head = git("rev-parse", "--short=7", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        return head + " with uncommitted changes"
    return head


# Model runs

def compile_sweep(work, name, overrides):
    binary = work / (name + ".vvp")
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "sweep_tb", "-s", "sweep_crest"]
    command += ["-Psweep_tb.{}={:.9e}".format(key, value) for key, value in overrides.items()]
    command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError("iverilog for {}: {}".format(name, result.stderr.strip()))
    return binary


def sweep(binary, params):
    result = subprocess.run(["vvp", "-n", str(binary), "+model_params=" + str(params)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match and match.group(1) in FIGURES:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise RecordError("{} on {} gave {}".format(match.group(1), params, value))
            figures[match.group(1)] = value
    if result.returncode != 0 or len(figures) != len(FIGURES):
        raise RecordError("sweep on {} failed (exit {}): {}".format(
            params, result.returncode, (result.stdout + result.stderr).strip()[-400:]))
    return figures


def parallel(function, items, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, items))


# Parameter files

def read_params(path):
    values = {}
    with open(path) as source:
        for number, line in enumerate(source, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 3:
                raise RecordError("{}:{}: unreadable line".format(path, number))
            values[(fields[0], int(fields[1]))] = float(fields[2])
    if not values:
        raise RecordError("{} holds no parameters".format(path))
    return values


def write_params(path, keys, row, note):
    with open(path, "w") as out:
        out.write("# {}\n".format(note))
        for (name, index), value in zip(keys, row):
            out.write("{} {} {:.9e}\n".format(name, index, value))


# Coil grid: C for a given resonance with the bond wires in series

def load_impedance(freq, rp, capacitance):
    w = 2 * math.pi * freq
    return 1 / complex(1 / rp, w * capacitance - 1 / (w * COIL_L)) + 2j * w * BOND_H


def resonant_capacitance(freq, rp):
    """C that puts the peak of |Z| between DUT_IN and DUT_OUT at freq."""
    nominal = 1 / ((2 * math.pi * freq) ** 2 * COIL_L)
    low, high = 0.8 * nominal, 1.2 * nominal
    for _ in range(60):
        middle = 0.5 * (low + high)
        slope = abs(load_impedance(freq * 1.00001, rp, middle)) - abs(load_impedance(freq * 0.99999, rp, middle))
        if slope > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high), nominal


# Records

def held_against_rp(work, params, jobs):
    def case(rp):
        overrides = {"RP_FAKE": rp, "RP_LIVE": LIVE_RATIO * rp, "L_H": COIL_L, "C_F": COIL_C}
        binary = compile_sweep(work, "rp_{}".format(rp), overrides)
        return sweep(binary, params)

    results = parallel(case, RP_STEPS, jobs)
    path = ROOT / "build" / "records" / "held_amplitude.csv"
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["rp_ohm", "amp_mv", "crest_mv", "amp_at_0p9_rp_mv", "delta_mv"])
        for rp, figures in zip(RP_STEPS, results):
            writer.writerow([rp, "{:.3f}".format(figures["amp_fake_mv"]), "{:.3f}".format(figures["crest_fake_mv"]),
                             "{:.3f}".format(figures["amp_live_mv"]), "{:.3f}".format(figures["delta_mv"])])
    return results


def coil_grid(work, params, jobs):
    cases = []
    for mhz in GRID_MHZ:
        for q in GRID_Q:
            freq = mhz * 1e6
            rp = q * 2 * math.pi * freq * COIL_L
            capacitance, nominal = resonant_capacitance(freq, rp)
            cases.append({"mhz": mhz, "q": q, "rp": rp, "c": capacitance, "c_nominal": nominal})

    def case(item):
        binary = compile_sweep(work, "coil_{}mhz_q{}".format(item["mhz"], item["q"]),
                               {"RP_FAKE": item["rp"], "RP_LIVE": LIVE_RATIO * item["rp"],
                                "L_H": COIL_L, "C_F": item["c"]})
        return sweep(binary, params)

    for item, figures in zip(cases, parallel(case, cases, jobs)):
        item.update(figures)
    path = ROOT / "build" / "records" / "coil_grid.csv"
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["f0_mhz", "q", "c_pf", "rp_fake_ohm", "rp_live_ohm", "amp_fake_mv", "amp_live_mv",
                         "delta_mv", "crest_fake_mv"])
        for item in cases:
            writer.writerow([item["mhz"], item["q"], "{:.4f}".format(item["c"] * 1e12), "{:.1f}".format(item["rp"]),
                             "{:.1f}".format(LIVE_RATIO * item["rp"]), "{:.3f}".format(item["amp_fake_mv"]),
                             "{:.3f}".format(item["amp_live_mv"]), "{:.3f}".format(item["delta_mv"]),
                             "{:.3f}".format(item["crest_fake_mv"])])
    return cases


def mismatch(work, run, jobs):
    folders = sorted((run / "spec" / "model").glob("tt_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise RecordError("{} holds {} mismatch samples of the model bench".format(run, len(folders)))
    stamp = run / "commit"
    if not stamp.is_file():
        raise RecordError("{} is missing, so the mismatch run's commit is unknown".format(stamp))
    run_commit = stamp.read_text().strip()

    samples = [read_params(folder / "params.txt") for folder in folders]
    keys = list(samples[0])
    for folder, sample in zip(folders, samples):
        if list(sample) != keys:
            raise RecordError("{}/params.txt names other parameters than {}".format(folder, folders[0]))
    table = np.array([[sample[key] for key in keys] for sample in samples])
    mean = table.mean(axis=0)
    sigma = np.where(table.max(axis=0) > table.min(axis=0), table.std(axis=0, ddof=1), 0.0)

    binary = compile_sweep(work, "mismatch", {})

    # the samples themselves, checked against the step that each sample's bench printed
    direct = parallel(lambda folder: sweep(binary, folder / "params.txt"), folders, jobs)
    for folder, figures in zip(folders, direct):
        log = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
        for name in BENCH_FIGURES:
            match = re.search(r"^{} = (\S+)$".format(name), log, re.M)
            if not match:
                raise RecordError("{}/command.log has no {}, so that sample's bench did not finish".format(
                    folder, name))
            figures["bench_" + name] = float(match.group(1))
        if abs(figures["bench_delta_mv"] - figures["delta_mv"]) > 0.01:
            raise RecordError("{}: the model now gives {:.2f} mV where its bench gave {} mV; rerun the mismatch run"
                              .format(folder, figures["delta_mv"], figures["bench_delta_mv"]))

    # Draws: independent normals per parameter, then draws that keep the samples' covariance
    # (a sum of the samples' deviations with normal weights), since parameters such as the
    # amplifier's grid move together.
    independent = mean + sigma * np.random.default_rng(SEED_INDEPENDENT).standard_normal((DRAWS, len(keys)))
    weights = np.random.default_rng(SEED_COVARIANCE).standard_normal((DRAWS, len(samples)))
    covariance = mean + weights @ (table - mean) / math.sqrt(len(samples) - 1)

    # The holder's conductance gpeak_s spreads across zero in the draws, so a parameter
    # that no sample gives negative is clipped at zero.
    clipped = {}
    for name, draws in (("independent", independent), ("covariance", covariance)):
        for column in np.flatnonzero(table.min(axis=0) >= 0):
            count = int((draws[:, column] < 0).sum())
            if count:
                clipped.setdefault(name, []).append((keys[column], count))
                draws[:, column] = np.maximum(draws[:, column], 0.0)

    results = {}
    for name, draws in (("independent", independent), ("covariance", covariance)):
        folder = work / name
        folder.mkdir(exist_ok=True)
        paths = []
        for number, row in enumerate(draws, 1):
            path = folder / "draw_{:04d}.txt".format(number)
            write_params(path, keys, row, "Drawn by model/records.py ({} draw {})".format(name, number))
            paths.append(path)
        results[name] = [figures["delta_mv"] for figures in parallel(lambda p: sweep(binary, p), paths, jobs)]

    path = ROOT / "build" / "records" / "mismatch_draws.csv"
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["draw", "independent_delta_mv", "covariance_delta_mv"])
        for number in range(DRAWS):
            writer.writerow([number + 1, "{:.3f}".format(results["independent"][number]),
                             "{:.3f}".format(results["covariance"][number])])

    spread = []
    for key, average, deviation in zip(keys, mean, sigma):
        if deviation > 0 and average != 0:
            spread.append((abs(deviation / average), key, average, deviation))
    spread.sort(reverse=True)
    return {"folders": folders, "samples": samples, "run_commit": run_commit, "direct": direct, "draws": results, "clipped": clipped,
            "spread": spread, "varying": sum(1 for value in sigma if value > 0), "parameters": len(keys)}


# Document

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for column, cell in enumerate(row):
            lines.append("   {} - {}".format("*" if column == 0 else " ", cell).rstrip())
    return lines + [""]


def statistics(values):
    values = np.array(values)
    return (len(values), values.mean(), values.std(ddof=1), values.min(), int((values < STEP_LIMIT_MV).sum()))


def document(held, grid, spread, crest_limit_mv, head, mismatch_run):
    run_name = mismatch_run.relative_to(ROOT) if mismatch_run.is_relative_to(ROOT) else mismatch_run
    lines = [
        ".. Generated by make model-records from model/records.py on commit {}, with {} and the params.txt of the "
        "{} mismatch samples in {} (run on commit {}). Rerun it rather than edit.".format(
            head, PARAMS, len(spread["folders"]), run_name, spread["run_commit"]),
        "",
        "These records run the real-number model (``model/romvik_model.sv``) through full sweeps under the "
        "sequencer, as ``model/sweep_tb.sv`` does: a REST sweep, then a normal sweep, each read 2 us after DONE. "
        "A held amplitude is the normal reading minus the REST reading, and the step is the fake board's held "
        "amplitude minus the live board's. The parameters are those of ``{}`` (block simulations at tt) unless "
        "a record says otherwise.".format(PARAMS),
        "",
        "The model does not clip. Its holder is characterised up to a bridge amplitude of {:.0f} mV and extrapolated "
        "above it, and the bridge output itself only reaches 0.55 V either side of vmid at 1.71 V, so a case whose "
        "bridge crest passes {:.0f} mV is marked as beyond the model's range. Its held figures are not a result.".format(
            crest_limit_mv, crest_limit_mv),
        "",
        "Held amplitude against Rp",
        "~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "The coil is the board's (L = 6.37 uH, C = 39.8 pF, resonant near 10 MHz). The last column is the step "
        "to a live board with 0.9 times the Rp, the same 10% drop as from 1.8 to 1.62 kOhm.",
        "",
    ]
    rows = []
    for rp, figures in zip(RP_STEPS, held):
        note = " (beyond range)" if figures["crest_fake_mv"] > crest_limit_mv else ""
        rows.append(["{:.1f}".format(rp / 1000), "{:.1f}{}".format(figures["amp_fake_mv"], note),
                     "{:.1f}".format(figures["crest_fake_mv"]), "{:.1f}".format(figures["delta_mv"])])
    lines += list_table(["Rp (kOhm)", "Held amplitude (mV)", "Bridge crest (mV)", "Step to 0.9 Rp (mV)"], rows)

    # coil grid
    shift = max(abs(item["c"] - item["c_nominal"]) for item in grid)
    lines += [
        "Coils from 7 to 14 MHz",
        "~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "Each coil keeps L = 6.37 uH. C is chosen so that the impedance between DUT_IN and DUT_OUT, the coil "
        "with both 1 nH bond wires in series, peaks at f0. The 2 pF pads are not in that impedance, because one "
        "sits at the bridge's virtual ground and the other at the amplifier's output. The bond wires move C by "
        "{:.4f} pF at most from 1/((2 pi f0)^2 L). The fake board has Rp = Q 2 pi f0 L and the live board 0.9 "
        "times that. The table gives the held fake-to-live step in mV.".format(shift * 1e12),
        "",
    ]
    rows = []
    for mhz in GRID_MHZ:
        items = [item for item in grid if item["mhz"] == mhz]
        capacitances = sorted("{:.2f}".format(item["c"] * 1e12) for item in items)
        capacitance = capacitances[0] if capacitances[0] == capacitances[-1] else "{} to {}".format(
            capacitances[0], capacitances[-1])
        cells = []
        for item in items:
            mark = ""
            if item["crest_fake_mv"] > crest_limit_mv:
                mark = " (beyond range)"
            elif item["delta_mv"] < STEP_LIMIT_MV:
                mark = " (fails)"
            cells.append("{:.1f}{}".format(item["delta_mv"], mark))
        rows.append(["{}".format(mhz), capacitance] + cells)
    lines += list_table(["f0 (MHz)", "C (pF)"] + ["Q = {}".format(q) for q in GRID_Q], rows)

    failures = [item for item in grid if item["delta_mv"] < STEP_LIMIT_MV and item["crest_fake_mv"] <= crest_limit_mv]
    beyond = [item for item in grid if item["crest_fake_mv"] > crest_limit_mv]
    if failures:
        lines += ["{} of the {} coils {}, with a step under the specification's {:.0f} mV for a full sweep:".format(
            "One" if len(failures) == 1 else str(len(failures)), len(grid),
            "fails" if len(failures) == 1 else "fail", STEP_LIMIT_MV), ""]
        for item in failures:
            lines.append("- {} MHz, Q = {} (Rp {:.0f} and {:.0f} Ohm): step {:.1f} mV, fake held amplitude "
                         "{:.1f} mV".format(item["mhz"], item["q"], item["rp"], LIVE_RATIO * item["rp"],
                                            item["delta_mv"], item["amp_fake_mv"]))
        lines.append("")
    else:
        lines += ["No coil within the model's range gives a step under the specification's {:.0f} mV.".format(
            STEP_LIMIT_MV), ""]
    if beyond:
        lines += ["These {} coils drive the bridge crest past {:.0f} mV, so the model cannot judge them, and "
                  "neither a pass nor a failure is recorded for them:".format(len(beyond), crest_limit_mv), ""]
        for item in beyond:
            lines.append("- {} MHz, Q = {} (Rp {:.0f} Ohm): bridge crest {:.0f} mV, step {:.1f} mV on the model".format(
                item["mhz"], item["q"], item["rp"], item["crest_fake_mv"], item["delta_mv"]))
        lines.append("")

    # mismatch
    count = len(spread["folders"])
    lines += [
        "Mismatch spread of the step",
        "~~~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "The model bench ran every block simulation for {} fixed-seed mismatch samples at tt "
        "(``signoff sim signoff/romvik.toml model --corner tt --samples {}``, on commit {}), and each sample left "
        "its own parameter file. Over those samples, {} of the {} parameters vary. From their means and sigmas, "
        "{} parameter sets are drawn as independent normals (seed {}), which ignores how the parameters move "
        "together. A second set of {} draws (seed {}) keeps the samples' covariance, as normal weights on the "
        "samples' deviations from the mean. Each set runs the full sweep with the board's coil (Rp 1.8 and "
        "1.62 kOhm). With {} samples, each sigma is itself known only to about {:.0f}%.".format(
            count, count, spread["run_commit"], spread["varying"], spread["parameters"], DRAWS, SEED_INDEPENDENT,
            DRAWS, SEED_COVARIANCE, count, 100 / math.sqrt(2 * (count - 1))),
        "",
    ]
    rows = []
    for label, values in (("the {} samples' own parameters".format(count),
                           [figures["delta_mv"] for figures in spread["direct"]]),
                          ("independent draws", spread["draws"]["independent"]),
                          ("draws with the samples' covariance", spread["draws"]["covariance"])):
        number, average, deviation, least, under = statistics(values)
        rows.append([label, str(number), "{:.2f}".format(average), "{:.2f}".format(deviation),
                     "{:.2f}".format(least), str(under)])
    lines += list_table(["Parameter sets", "Count", "Mean step (mV)", "Sigma (mV)", "Least (mV)",
                         "Under {:.0f} mV".format(STEP_LIMIT_MV)], rows)

    rows = []
    for folder, figures in zip(spread["folders"], spread["direct"]):
        rows.append([folder.name.rsplit("_", 1)[1], "{:.1f}".format(figures["amp_fake_mv"]),
                     "{:.1f}".format(figures["amp_live_mv"]), "{:.2f}".format(figures["delta_mv"]),
                     "{:.2f}".format(figures["bench_transistor_amp_fake_mv"] - figures["bench_transistor_amp_live_mv"]),
                     "{:.1f}".format(figures["bench_amp_error_pct"])])
    worst = max(figures["bench_amp_error_pct"] for figures in spread["direct"])
    lines += [
        "The samples one by one. The last two columns come from each sample's own bench log: the transistors' "
        "step in the three-step detect around resonance (not a full sweep), and the larger error of the model's "
        "fake and live amplitudes against the transistors' in that detect. The ``model_match`` row bounds that "
        "error at {:.0f}% at the corners, not on mismatch samples.".format(MATCH_LIMIT_PCT),
        "",
    ]
    if worst > MATCH_LIMIT_PCT:
        lines[-2] += (" The samples reach {:.1f}%, so the model follows the mismatch of the held amplitudes only "
                      "roughly, and its spread of the step is an estimate.".format(worst))
    lines += list_table(["Sample", "Held fake (mV)", "Held live (mV)", "Step (mV)",
                         "Transistor step, three-step detect (mV)", "Model error (%)"], rows)

    rows = []
    named = set()
    for ratio, (name, index), average, deviation in spread["spread"]:
        if name in named:
            continue
        named.add(name)
        rows.append(["``{}``".format(name), str(index), "{:.4g}".format(average), "{:.3g}".format(deviation),
                     "{:.2f}".format(100 * ratio)])
    lines += ["The spread of each varying parameter over the samples, at the index where it is largest:", ""]
    lines += list_table(["Parameter", "Index", "Mean", "Sigma", "Sigma/mean (%)"], rows)

    pinned = [folder.name.rsplit("_", 1)[1] for folder, sample in zip(spread["folders"], spread["samples"])
              if sample[("gpeak_s", 0)] < 1e-12]
    if pinned:
        lines += ["In sample{} {} the characteriser's fit of ``gpeak_s`` (the holder's load on the bridge) ends "
                  "at zero, the bottom of its range: the model's bridge gives less gain than the drawn core even "
                  "unloaded, so that value is a bound, not a measurement.".format(
                      "s" if len(pinned) > 1 else "", " and ".join(pinned)), ""]
    for name, label in (("independent", "independent draws"), ("covariance", "draws with the covariance")):
        for (key, index), number in spread["clipped"].get(name, []):
            reason = " The characteriser fits it within 0 to 2 mS." if key == "gpeak_s" else ""
            lines += ["{} of the {} {} gave ``{}``{} below zero, so those draws use zero.{}".format(
                number, DRAWS, label, key, "" if index == 0 else " {}".format(index), reason), ""]
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", default="build/records/mismatch",
                        help="signoff sim output folder of the model bench's mismatch samples")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    head = commit()
    work = ROOT / "build" / "records" / "model_records"
    work.mkdir(parents=True, exist_ok=True)
    params = ROOT / PARAMS
    levels = [value for (name, _), value in read_params(params).items() if name == "level_amp_v"]
    if not levels:
        raise RecordError("{} has no level_amp_v".format(PARAMS))
    crest_limit_mv = 1000 * max(levels)

    held = held_against_rp(work, params, arguments.jobs)
    grid = coil_grid(work, params, arguments.jobs)
    spread = mismatch(work, (ROOT / arguments.mismatch).resolve(), arguments.jobs)

    (ROOT / OUTPUT).write_text(document(held, grid, spread, crest_limit_mv, head, (ROOT / arguments.mismatch).resolve()))

    failures = [item for item in grid if item["delta_mv"] < STEP_LIMIT_MV and item["crest_fake_mv"] <= crest_limit_mv]
    print("model_records: wrote {}; {} of {} coils under {:.0f} mV, {} beyond the model's range".format(
        OUTPUT, len(failures), len(grid), STEP_LIMIT_MV,
        sum(1 for item in grid if item["crest_fake_mv"] > crest_limit_mv)))


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError, ValueError, subprocess.SubprocessError) as error:
        print("model_records: {}".format(error), file=sys.stderr)
        sys.exit(1)
