"""the real-number model against the transistors at one corner: the ota, replica and strongarm benches give
the model's parameters, the model calibrates and gives its centre, and the transistor filter's ac at the
model's code gives the other"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import calibrated  # noqa: E402
import circuit  # noqa: E402
import extracted  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
SOURCES = ["rtl/cal_ctrl.sv", "model/replica.sv", "model/calibration.sv", "model/filter.sv", "model/complexfilter.sv",
           "benches/model/testbench.sv"]
THRESHOLD = 12 / 19
PERIOD = 1 / 16.368e6
LATCHES = 10
SPAN = 3.5e-3
CYCLES = 28
FACTORS = ["", "_gbw075", "_gbw135"]
GRID = np.concatenate([np.linspace(1.5e6, 7.5e6, 121), np.linspace(12.1e6, 12.276e6, 3)])


def ota():
    found = spice.values(spice.run("ota", (ROOT / "benches/model/ota.inc").read_text()))
    a0_db, gbw_eff_mhz = spice.require(found, "a0_db", "gbw_eff_mhz")
    return a0_db, gbw_eff_mhz


def replica():
    """rc at codes 0 and 31 from the ramp's crossing of k vdd"""
    found = spice.values(spice.run("replica", (ROOT / "benches/model/replica.inc").read_text()))
    zero, full = spice.require(found, "t_zero_ns", "t_full_ns")
    if not zero < full:
        raise spice.SimulationError(f"the ramp crosses at {zero:.4g} ns at code 0 and {full:.4g} ns at code 31")
    scale = math.log(1 / (1 - THRESHOLD))
    return zero / scale, (full - zero) / 31 / scale


def mismatch_header():
    """the corner's header with the mismatch sections of the mos models"""
    _, header, _, _, _ = spice.setting()
    text = header.read_text()
    changed, count = re.subn(r"(?m)^(\.lib\s+\S*cornerMOS[lh]v\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", text)
    if count != 2:
        raise spice.SimulationError(f"{header} has {count} plain mos sections, not 2")
    place = header.parent / "header_mismatch.spice"
    place.write_text(changed)
    return place


def strongarm(vdd):
    """offset of each latch: the mean of the ramp's values at the first strobe that decides high on the way up and
    low on the way down"""
    latches = "\n".join(f"rsourcep{n} biasp inp{n} 1k\nrsourcen{n} biasn inn{n} 1k\n"
                         f"xlatch{n} inp{n} inn{n} strobe outp{n} outn{n} vdd 0 strongarm" for n in range(LATCHES))
    outputs = " ".join(f"v(outp{n})" for n in range(LATCHES))
    body = "\n".join([(ROOT / "benches/model/strongarm.inc").read_text(), latches, ".control", f"save v(ramp) {outputs}",
                      f"tran 0.5n {2 * CYCLES * PERIOD + 30e-9:.4g} 0 5n", "set wr_singlescale",
                      f"wrdata latches.txt v(ramp) {outputs}", ".endc"])
    spice.run("strongarm", body, header=mismatch_header())
    folder = spice.setting()[0]
    table = np.loadtxt(folder / "latches.txt")
    time, ramp = table[:, 0], table[:, 1]
    decisions = table[:, 2:]
    if decisions.shape[1] != LATCHES:
        raise spice.SimulationError(f"latches.txt holds {decisions.shape[1]} latches, not {LATCHES}")
    strobes = PERIOD / 2 + PERIOD * np.arange(2 * CYCLES)
    offsets = []
    for latch in range(LATCHES):
        high = np.interp(strobes + 25e-9, time, decisions[:, latch]) > vdd / 2
        up, down = high[:CYCLES], high[CYCLES:]
        if up[0] or not up[-1] or not up[np.argmax(up):].all() or down[-1] or not down[:np.argmin(down)].all() \
                or down[np.argmin(down):].any():
            raise spice.SimulationError(f"latch {latch} does not switch once each way within +-{SPAN * 1e3:g} mV")
        rising = np.interp(strobes[np.argmax(up)], time, ramp)
        falling = np.interp(strobes[CYCLES + np.argmin(down)], time, ramp)
        offsets.append((rising + falling) / 2)
    offsets = np.array(offsets)
    return float(offsets.mean()), float(offsets.std(ddof=1))


def simulate(vdd, a0_db, gbw_eff_mhz, rc_zero_ns, rc_step_ns, offset):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise spice.SimulationError("iverilog and vvp must be on PATH")
    folder = spice.setting()[0]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches" / "model"), "-o", "model.vvp",
                            *[str(ROOT / source) for source in SOURCES]],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode:
        raise spice.SimulationError(f"iverilog failed: {build.stderr.strip()[:300]}")
    arguments = {"vdd": vdd, "a0": 10 ** (a0_db / 20), "gbw_eff_hz": gbw_eff_mhz * 1e6,
                 "rc_zero_ns": rc_zero_ns, "rc_step_ns": rc_step_ns, "offset": offset}
    done = subprocess.run(["vvp", "-n", "model.vvp", *[f"+{key}={value:.9g}" for key, value in arguments.items()]],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode or re.search(r"(?im)^error|fatal", log):
        raise spice.SimulationError(f"the model's run failed: {log.strip()[-300:]}")
    code, cycles = spice.require(spice.values(log), "code", "done_cycles")
    return int(code), int(cycles)


def response(path):
    """h(+f) on the ac benches' grid from an impulse response on i; i and q are alike, so the response
    to q is the rotated response to i"""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"cannot read {path}: {error}")
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 4000 or not np.isfinite(table).all():
        raise spice.SimulationError(f"{path} is not a full impulse response")
    time, drive, inphase, quadrature = table[:, 0] * 1e-9, table[:, 1], table[:, 2], table[:, 3]
    kernel = np.exp(-2j * np.pi * np.outer(GRID, time))
    spectrum = kernel @ drive
    direct, cross = kernel @ inphase / spectrum, kernel @ quadrature / spectrum
    return measure.positive_part(direct + 1j * cross, cross - 1j * direct)


def model_centres():
    """centre of the model's h(+f) at each gbw factor, with the ac benches' centre definition"""
    folder = spice.setting()[0]
    centres = []
    for index in range(len(FACTORS)):
        try:
            centres.append(measure.centre_hz(GRID, response(folder / f"impulse_{index}.txt")))
        except measure.MeasureError as error:
            raise spice.SimulationError(f"model response {index}: {error}")
    return centres


def transistor_centre(vdd, code):
    seeds = circuit.seeded("ac", circuit.testbench(vdd, code))
    return calibrated.responses(vdd, [code], "model", seeds)[code]["centre_mhz"] * 1e6


def work():
    _, _, netlist, _, vdd = spice.setting()
    extracted.check(netlist.read_text())

    a0_db, gbw_eff_mhz = ota()
    rc_zero_ns, rc_step_ns = replica()
    offset_mean, offset_sigma = strongarm(vdd)
    draw = np.random.default_rng(int(os.environ.get("SIGNOFF_SEED") or 1)).standard_normal()
    offset = offset_mean + draw * offset_sigma

    code, cycles = simulate(vdd, a0_db, gbw_eff_mhz, rc_zero_ns, rc_step_ns, offset)
    centres = model_centres()
    transistor = transistor_centre(vdd, code)

    result = {"a0_db": a0_db, "gbw_eff_mhz": gbw_eff_mhz, "rc_zero_ns": rc_zero_ns, "rc_step_ns": rc_step_ns,
              "offset_mean_mv": offset_mean * 1e3, "offset_sigma_mv": offset_sigma * 1e3,
              "offset_mv": offset * 1e3, "code": code,
              "done_cycles": cycles, "transistor_centre_mhz": transistor / 1e6}
    for suffix, centre in zip(FACTORS, centres):
        result[f"model_centre{suffix}_mhz"] = centre / 1e6
    result["centre_agreement_pct"] = 100 * abs(centres[0] - transistor) / transistor
    return result


if __name__ == "__main__":
    spice.main(work)
