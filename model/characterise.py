#!/usr/bin/env python3
"""Model bench: block simulations at one corner, the model's parameters, and the model against the transistors."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = os.path.join(ROOT, "model", "blocks")

# coil fixture of benches/fixture/coil.sp, fake board
COIL_L = 6.37e-6
COIL_C = 39.8e-12
RP_FAKE = 1800.0
RP_LIVE = 1620.0

# Fixed capacitances at DUT_IN and DUT_OUT beside the pads: wire estimates of romvik_core,
# the amplifier's input pair and the holder's coupling capacitor seen through the clamp.
CIN_F = 0.3e-12
COUT_F = 1.06e-12


class BenchError(Exception):
    pass


def deck(name, work, header, netlist, text=None):
    """Write a runnable deck: the corner's header and cells, then the block's own lines."""
    if text is None:
        with open(os.path.join(BLOCKS, name + ".sp")) as source:
            text = source.read()
    lines = text.replace("$ROOT", ROOT).splitlines()
    path = os.path.join(work, name + ".sp")
    with open(path, "w") as out:
        out.write(lines[0] + "\n")
        out.write(".include {}\n.include {}\n".format(header, netlist))
        out.write("\n".join(lines[1:]) + "\n")
    return path


RUNNING = []


def start(name, work, path):
    log = open(os.path.join(work, name + ".log"), "w")
    errors = open(os.path.join(work, name + ".err"), "w")
    process = subprocess.Popen(["ngspice", "-b", path], cwd=work, stdout=log, stderr=errors)
    RUNNING.append(process)
    return process


def finish(name, work, process):
    code = process.wait()
    with open(os.path.join(work, name + ".log")) as log:
        text = log.read()
    with open(os.path.join(work, name + ".err")) as log:
        errors = log.read()
    # ngspice keeps going after some errors, so its logs are read as well as its exit code
    if code != 0 or re.search(r"^\s*Error", text + errors, re.M) or "Simulation interrupted" in text + errors:
        raise BenchError("{} failed (exit {}), see {}.log".format(name, code, name))
    return text


def run(name, work, path):
    return finish(name, work, start(name, work, path))


def at_once():
    """How many block simulations to run side by side: the cores that the machine's load leaves
    free, at least one. A sign-off run gives each bench one core, so with every core busy the
    simulations run one after another, where five corners of this bench beside the other
    benches once put some twenty ngspice runs on eight cores; a planted-fault run gives each
    fault one core and runs this bench's corners one after another, with most cores idle, and
    there they all run at once. The figures do not depend on it."""
    free = (os.cpu_count() or 1) - int(round(os.getloadavg()[0]))
    return max(1, free)


def run_all(work, jobs):
    """Run (name, deck path) jobs, as many at a time as at_once() gives, longest first as listed;
    return their logs."""
    limit = at_once()
    with open(os.path.join(work, "at_once.txt"), "w") as out:
        out.write("{} block simulations at a time\n".format(limit))
    texts, waiting, running = {}, list(jobs), []
    while waiting or running:
        while waiting and len(running) < limit:
            name, path = waiting.pop(0)
            running.append((name, start(name, work, path)))
        done = None
        while done is None:
            for entry in running:
                if entry[1].poll() is not None:
                    done = entry
                    break
            else:
                time.sleep(0.5)
        running.remove(done)
        texts[done[0]] = finish(done[0], work, done[1])
    return texts


def rows(text, tag):
    found = [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]
    if not found:
        raise BenchError("no '{}' lines".format(tag))
    return found


def number(text):
    value = float(text)
    if math.isnan(value) or math.isinf(value):
        raise BenchError("a measure gave {}".format(text))
    return value


# Oscillator: frequency and the fundamental at DRV for every code

def oscillator(work):
    times, osc, mid, drv = [], [], [], []
    with open(os.path.join(work, "osc_wave")) as wave:
        for line in wave:
            fields = line.split()
            if len(fields) != 6:
                raise BenchError("osc_wave: unreadable line")
            times.append(float(fields[0]))
            osc.append(float(fields[1]) - float(fields[3]))
            mid.append(float(fields[3]))
            drv.append(float(fields[5]))
    step = times[1] - times[0]
    freqs, amps, drive_dc = [], [], []
    for code in range(24):
        first = int(round((1.25e-6 + code * 1e-6) / step))
        last = int(round((2.0e-6 + code * 1e-6) / step))
        crossings = []
        for i in range(first, last):
            if osc[i] < 0.0 <= osc[i + 1]:
                crossings.append(times[i] + step * (-osc[i]) / (osc[i + 1] - osc[i]))
        if len(crossings) < 2:
            raise BenchError("oscillator: code {} has {} periods".format(code, len(crossings) - 1))
        periods = len(crossings) - 1
        freq = periods / (crossings[-1] - crossings[0])

        # fundamental over whole periods
        low = int(crossings[0] / step) + 1
        high = int(crossings[-1] / step)
        count = high - low
        mean = sum(drv[low:high]) / count
        real = sum((drv[i] - mean) * math.cos(2 * math.pi * freq * times[i]) for i in range(low, high)) / count
        imag = sum((drv[i] - mean) * math.sin(2 * math.pi * freq * times[i]) for i in range(low, high)) / count
        freqs.append(freq)
        amps.append(2 * math.hypot(real, imag))
        drive_dc.append(mean)
    return freqs, amps, sum(drive_dc) / len(drive_dc)


def fit_frequency(freqs, c_unit):
    """1/f = 2 pi (Cfixed + k Cunit) / gm, a straight line in k."""
    n = len(freqs)
    xs = list(range(n))
    ys = [1.0 / f for f in freqs]
    x_mean = sum(xs) / n
    y_mean = sum(ys) / n
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / sum((x - x_mean) ** 2 for x in xs)
    intercept = y_mean - slope * x_mean
    gm = 2 * math.pi * c_unit / slope
    return gm, intercept * gm / (2 * math.pi)


# Holder: attack law V(t) = T + s ln(exp(-(T - V0) / s) + r t / s), r fixed, fitted per level

ATTACK_RATE = 1e6


def attack(target, slope, start_level, time):
    return target + slope * math.log(math.exp(-(target - start_level) / slope) + ATTACK_RATE * time / slope)


def solve_target(slope, start_level, time, level):
    low, high = -2.0, 4.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if attack(middle, slope, start_level, time) > level:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def fit_holder(levels):
    """levels: (amplitude, V at 1, 2, 3, 4, 6, 6.5, 8.5, 10.5 us). Burst from 1 to 4 us, freeze from 6.5 us."""
    best = None
    for step in range(121):
        slope = 0.02 + step * 0.0005
        targets, error = [], 0.0
        for amp, v1, v2, v3, v4, v6, v65, v85, v105 in levels:
            if amp == 0.0:
                # rest: fitted on the creep from 1 to 6 us
                target = solve_target(slope, v1, 5e-6, v6)
                error += (attack(target, slope, v1, 2e-6) - v3) ** 2
            else:
                target = solve_target(slope, v1, 2e-6, v3)
                error += (attack(target, slope, v1, 1e-6) - v2) ** 2 + (attack(target, slope, v1, 3e-6) - v4) ** 2
            targets.append(target)
        if best is None or error < best[0]:
            best = (error, slope, targets)
    error, slope, targets = best
    rms_mv = 1000 * math.sqrt(error / (2 * len(levels)))
    preset = levels[0][1]
    # FREEZE steps the hold node and it settles over about 2 us, so the droop is read after that
    bleed = sum((row[7] - row[8]) / 2e-6 for row in levels) / len(levels)
    return slope, targets, preset, bleed, rms_mv


def bridge_gain(freq, rp, params, gpeak):
    """|H| of the model's bridge, as romvik_model.sv computes it."""
    w = 2 * math.pi * freq
    z = 1 / complex(1 / rp, w * COIL_C - 1 / (w * COIL_L)) + 2j * w * 1e-9
    zin = 1 / complex(1 / params["rref_ohm"] + 1 / params["rd_ohm"], w * (CIN_F + 2e-12))
    zl = 1 / (1 / (z + zin) + complex(gpeak, w * (COUT_F + 2e-12)))
    grid = params["grid"]
    i = 0
    while i < len(grid) - 2 and freq > grid[i + 1][0]:
        i += 1
    fraction = (freq - grid[i][0]) / (grid[i + 1][0] - grid[i][0])
    av = grid[i][1] + fraction * (grid[i + 1][1] - grid[i][1])
    zo = grid[i][2] + fraction * (grid[i + 1][2] - grid[i][2])
    gain = av * zl / (zl + zo)
    return abs((z / params["rref_ohm"]) / (1 + (1 + z / zin) / gain))


def main():
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="romvik_model_")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError("{} is not installed".format(tool))

    # the blocks, and the transistors' own three-step detect, which the model is held against
    texts = run_all(work, [
        ("osc", deck("osc", work, header, netlist)),
        ("detect", deck("detect", work, header, netlist,
                        open(os.path.join(ROOT, "benches", "detect.sp")).read())),
        ("holder", deck("holder", work, header, netlist)),
        ("cdac", deck("cdac", work, header, netlist, open(os.path.join(ROOT, "benches", "cdac.sp")).read())),
        ("comp", deck("comp", work, header, netlist, open(os.path.join(ROOT, "benches", "comp.sp")).read())),
        ("amp", deck("amp", work, header, netlist)),
        ("resistors", deck("resistors", work, header, netlist)),
    ])
    amp_text, resistor_text, holder_text = texts["amp"], texts["resistors"], texts["holder"]

    params = {}
    for name, value in rows(resistor_text, "resistors"):
        params[name] = number(value)
    params["grid"] = []
    for fields in rows(amp_text, "amp"):
        if fields[0] in ("offset", "dc"):
            continue
        f, _, _, av_re, av_im, zo_re, zo_im = (number(x) for x in fields)
        params["grid"].append((f, complex(av_re, av_im), complex(zo_re, zo_im)))

    # conversion range from the array's own bench and its linearity script
    result = subprocess.run(["tclsh", os.path.join(ROOT, "benches", "linearity.tcl"),
                             os.path.join(work, "readings.txt")], capture_output=True, text=True)
    array = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(floor_mv|lsb_mv) = (\S+)$", line)
        if match:
            array[match.group(1)] = number(match.group(2))
    if result.returncode != 0 or len(array) != 2:
        raise BenchError("linearity: " + result.stdout + result.stderr)

    # comparator's offset at mid-range, from its own bench
    offsets = [number(line.split("=")[1]) for line in texts["comp"].splitlines()
               if line.startswith("offset_070_mv = ")]
    if len(offsets) != 1:
        raise BenchError("comp printed {} offset_070_mv lines, not one".format(len(offsets)))
    comp_offset_v = offsets[0] / 1000

    freqs, amps, drive_dc = oscillator(work)
    with open(os.path.join(work, "osc_codes.csv"), "w") as out:
        out.write("code,freq_mhz,drive_amp_mv\n")
        for k in range(24):
            out.write("{},{:.4f},{:.2f}\n".format(k, freqs[k] / 1e6, 1000 * amps[k]))
    # unit capacitor: a 10 um by 10 um MIM capacitor of the kit, about 0.2 pF
    c_unit = 0.2e-12
    gm, c_fixed = fit_frequency(freqs, c_unit)

    levels = [tuple(number(x) for x in fields) for fields in rows(holder_text, "holder")]
    slope, targets, preset, bleed, holder_rms_mv = fit_holder(levels)

    # holder's input conductance, from the drawn core driven at the coil's resonance
    resonance = 1 / (2 * math.pi * math.sqrt(COIL_L * COIL_C))
    nearest = min(range(24), key=lambda k: abs(freqs[k] - resonance))
    core_text = deck("core", work, header, netlist)
    with open(core_text) as source:
        text = source.read().replace(
            ".param rp_load=1.8k amp=0.27 freq=10meg drv_dc=0.87",
            ".param rp_load={} amp={} freq={} drv_dc={}".format(RP_FAKE, amps[nearest], freqs[nearest], drive_dc))
    with open(core_text, "w") as out:
        out.write(text)
    core_swing = number(rows(run("core", work, core_text), "core")[0][0])
    measured = core_swing / amps[nearest]
    low, high = 0.0, 2e-3
    for _ in range(60):
        middle = 0.5 * (low + high)
        if bridge_gain(freqs[nearest], RP_FAKE, params, middle) > measured:
            low = middle
        else:
            high = middle
    gpeak = 0.5 * (low + high)

    # parameter file
    path = os.path.join(work, "params.txt")
    with open(path, "w") as out:
        out.write("# Generated by model/characterise.py at corner {}; rerun it rather than edit.\n".format(corner))
        out.write("c_fixed_f 0 {:.6e}\nc_unit_f 0 {:.6e}\n".format(c_fixed, c_unit))
        for k in range(24):
            code_gm = 2 * math.pi * freqs[k] * (c_fixed + k * c_unit)
            out.write("gm_s {} {:.6e}\ndrive_amp_v {} {:.6f}\n".format(k, code_gm, k, amps[k]))
        for name in ("rref_ohm", "rd_ohm", "test_lo_ohm", "test_hi_ohm"):
            out.write("{} 0 {:.4f}\n".format(name, params[name]))
        out.write("cin_f 0 {:.4e}\ncout_f 0 {:.4e}\ngpeak_s 0 {:.6e}\n".format(CIN_F, COUT_F, gpeak))
        for i, (f, av, zo) in enumerate(params["grid"]):
            out.write("grid_hz {} {:.6e}\nav_re {} {:.6f}\nav_im {} {:.6f}\nzo_re {} {:.4f}\nzo_im {} {:.4f}\n".format(
                i, f, i, av.real, i, av.imag, i, zo.real, i, zo.imag))
        out.write("preset_v 0 {:.6f}\nattack_rate_v_per_s 0 {:.6e}\nattack_slope_v 0 {:.6f}\n".format(
            preset, ATTACK_RATE, slope))
        out.write("attack_ref_hz 0 1.0e7\nbleed_v_per_s 0 {:.6e}\n".format(bleed))
        for i, (row, target) in enumerate(zip(levels, targets)):
            out.write("level_amp_v {} {:.4f}\nlevel_target_v {} {:.6f}\n".format(i, row[0], i, target))
        out.write("dac_floor_v 0 {:.6f}\ndac_lsb_v 0 {:.7f}\ncomp_offset_v 0 {:.6f}\n".format(
            array["floor_mv"] / 1000, array["lsb_mv"] / 1000, comp_offset_v))

    # transistors
    detect_text = texts["detect"]
    figures = {}
    for line in detect_text.splitlines():
        match = re.match(r"^(resonant_code|amp_fake_mv|amp_live_mv) = (\S+)$", line)
        if match:
            figures[match.group(1)] = number(match.group(2))
    if len(figures) != 3:
        raise BenchError("detect printed {} of its three figures".format(len(figures)))
    code = int(figures["resonant_code"])

    # model, at the transistors' resonant code
    binary = os.path.join(work, "detect_tb.vvp")
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-o", binary, "-s", "detect_tb",
         os.path.join(ROOT, "model", "romvik_model.sv"), os.path.join(ROOT, "model", "detect_tb.sv")],
        capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise BenchError("iverilog: " + compile_log.stderr.strip())
    result = subprocess.run(["vvp", "-n", binary, "+model_params=" + path, "+code={}".format(code)],
                            cwd=work, capture_output=True, text=True)
    model = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(model_\w+) = (\S+)$", line)
        if match:
            model[match.group(1)] = number(match.group(2))
    if result.returncode != 0 or len(model) != 3:
        raise BenchError("model detect run failed: " + result.stdout + result.stderr)

    # model, full sweep under the sequencer
    binary = os.path.join(work, "sweep_tb.vvp")
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-o", binary, "-s", "sweep_tb", os.path.join(ROOT, "model", "romvik_model.sv"),
         os.path.join(ROOT, "model", "sweep_tb.sv"), os.path.join(ROOT, "rtl", "romvik_seq.sv")],
        capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise BenchError("iverilog: " + compile_log.stderr.strip())
    result = subprocess.run(["vvp", "-n", binary, "+model_params=" + path], cwd=work, capture_output=True, text=True)
    sweep = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(amp_fake_mv|amp_live_mv|delta_mv) = (\S+)$", line)
        if match:
            sweep[match.group(1)] = number(match.group(2))
    if result.returncode != 0 or len(sweep) != 3:
        raise BenchError("model sweep failed: " + result.stdout + result.stderr)

    errors = [abs(model["model_amp_fake_mv"] - figures["amp_fake_mv"]) / figures["amp_fake_mv"],
              abs(model["model_amp_live_mv"] - figures["amp_live_mv"]) / figures["amp_live_mv"]]

    print("resonant_code = {}".format(code))
    print("transistor_amp_fake_mv = {:.2f}".format(figures["amp_fake_mv"]))
    print("transistor_amp_live_mv = {:.2f}".format(figures["amp_live_mv"]))
    print("model_amp_fake_mv = {:.2f}".format(model["model_amp_fake_mv"]))
    print("model_amp_live_mv = {:.2f}".format(model["model_amp_live_mv"]))
    print("amp_error_pct = {:.3f}".format(100 * max(errors)))
    print("sweep_amp_fake_mv = {:.2f}".format(sweep["amp_fake_mv"]))
    print("sweep_amp_live_mv = {:.2f}".format(sweep["amp_live_mv"]))
    print("delta_mv = {:.2f}".format(sweep["delta_mv"]))
    print("holder_fit_rms_mv = {:.3f}".format(holder_rms_mv))
    print("osc_gm_us = {:.2f}".format(gm * 1e6))
    print("core_gain = {:.4f}".format(measured))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, subprocess.SubprocessError) as error:
        print("model: {}".format(error), file=sys.stderr)
        for process in RUNNING:
            if process.poll() is None:
                process.kill()
        sys.exit(1)
