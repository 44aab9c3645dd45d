"""the real-number model against the transistors at one corner: the ota and replica benches give the model's
parameters, the model calibrates and gives its centre, and the transistor filter's ac at the model's code gives
the other; for the model sweep the strongarm and pairing benches also give the spreads that each seed draws
from"""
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
TRIAL_CYCLES = 16
LATCHES = 10
SPAN = 10e-3
CYCLES = 40
RESISTOR_COPIES = 40
CAPACITOR_COPIES = 20
FACTORS = ["", "_gbw075", "_gbw135"]
QUOTED = [0, 16, 31]


def sweep_grid(command):
    """the frequencies of an ngspice `ac lin N START STOP` line"""
    words = command.lower().split()
    if len(words) != 5 or words[:2] != ["ac", "lin"]:
        raise ValueError(f"not a linear ac sweep: {command!r}")
    start, stop = (float(word.replace("meg", "e6")) for word in words[3:])
    return np.linspace(start, stop, int(words[2]))


# the transistor benches' own grid, so that the model's centre is read the same way
GRID = sweep_grid(calibrated.SWEEP)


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


def expected_code(rc_zero_ns, rc_step_ns):
    """the code that the truncating search finds for a replica without offset"""
    target = TRIAL_CYCLES * PERIOD * 1e9 / math.log(1 / (1 - THRESHOLD))
    return int(min(max(math.floor((target - rc_zero_ns) / rc_step_ns), 0), 31))


def mismatch_header():
    """the corner's header with the mismatch sections of the mos, resistor and capacitor models"""
    _, header, _, _, _ = spice.setting()
    text = header.read_text()
    pattern = r"(?m)^(\.lib\s+\S*corner(?:MOS[lh]v\.lib\s+mos|RES\.lib\s+res|CAP\.lib\s+cap)_[a-z]+)\s*$"
    changed, count = re.subn(pattern, r"\1_mismatch", text)
    if count != 4:
        raise spice.SimulationError(f"{header} has {count} plain mos, resistor and capacitor sections, not 4")
    place = header.parent / "header_mismatch.spice"
    place.write_text(changed)
    return place


def strongarm(vdd, code):
    """offset of each latch behind the replica's sources at the code: the mean of vc - vth at the first strobe
    that decides high on the way up and low on the way down"""
    latches = []
    for n in range(LATCHES):
        latches += [f"xsources{n} level upper lower vc{n} vth{n} 0 sources",
                    f"xlatch{n} vc{n} vth{n} strobe outp{n} outn{n} vdd 0 strongarm"]
        if code:
            latches.append(f"xcode{n} vc{n} 0 cap_cmim w=4.595u l=4.595u m={4 * code}")
    nodes = " ".join(f"v(vc{n}) v(vth{n}) v(outp{n})" for n in range(LATCHES))
    body = "\n".join([(ROOT / "benches/model/strongarm.inc").read_text(), *latches, ".control", f"save {nodes}",
                      f"tran 0.5n {2 * CYCLES * PERIOD + 30e-9:.4g} 0 2n", "set wr_singlescale",
                      f"wrdata latches.txt {nodes}", ".endc"])
    spice.run("strongarm", body, header=mismatch_header())
    folder = spice.setting()[0]
    table = np.loadtxt(folder / "latches.txt")
    if table.ndim != 2 or table.shape[1] != 1 + 3 * LATCHES:
        raise spice.SimulationError(f"latches.txt does not hold vc, vth and the output of {LATCHES} latches")
    time = table[:, 0]
    strobes = PERIOD / 2 + PERIOD * np.arange(2 * CYCLES)
    offsets = []
    for latch in range(LATCHES):
        vc, vth, output = table[:, 1 + 3 * latch], table[:, 2 + 3 * latch], table[:, 3 + 3 * latch]
        difference = np.interp(strobes - 0.5e-9, time, vc - vth)
        high = np.interp(strobes + 25e-9, time, output) > vdd / 2
        up, down = high[:CYCLES], high[CYCLES:]
        if up[0] or not up[-1] or not up[np.argmax(up):].all() or down[-1] or not down[:np.argmin(down)].all() \
                or down[np.argmin(down):].any():
            raise spice.SimulationError(f"latch {latch} does not switch once each way within +-{SPAN * 1e3:g} mV")
        rising = difference[np.argmax(up)]
        falling = difference[CYCLES + np.argmin(down)]
        offsets.append((rising + falling) / 2)
    offsets = np.array(offsets)
    return float(offsets.mean()), float(offsets.std(ddof=1))


def pairing(code):
    """spread of the replica's rc against the filter's and of the threshold divider's ratio, over copies that
    each draw their own mismatch; the filter's rc is the mean of the three stages' cross paths, which set the
    centre. Resistors and capacitors are independent draws, so their spreads add as variances, and the banks,
    which spread far less and cost most of the run, get fewer copies"""
    lines = []
    for n in range(RESISTOR_COPIES):
        lines += [f"xresistors{n} vdd probe rep{n} cross{n}_1 cross{n}_2 cross{n}_3 vth{n} 0 resistors", f"vrep{n} rep{n} 0 0"]
        lines += [f"vcross{n}_{stage} cross{n}_{stage} 0 0" for stage in (1, 2, 3)]
    for n in range(CAPACITOR_COPIES):
        lines += [f"xcapacitors{n} vdd b0 b1 b2 b3 b4 vc{n} topdrive bottom{n}_1 bottom{n}_2 bottom{n}_3 0 capacitors",
                  f"vvc{n} vcdrive vc{n} 0"]
        lines += [f"vbottom{n}_{stage} bottom{n}_{stage} vcm 0" for stage in (1, 2, 3)]
    resistors = [f"rep{n}" for n in range(RESISTOR_COPIES)] + \
                [f"cross{n}_{stage}" for n in range(RESISTOR_COPIES) for stage in (1, 2, 3)]
    capacitors = [f"vc{n}" for n in range(CAPACITOR_COPIES)] + \
                 [f"bottom{n}_{stage}" for n in range(CAPACITOR_COPIES) for stage in (1, 2, 3)]
    saved = ["v(probe)", "v(vdd)", *[f"i(v{name})" for name in resistors + capacitors],
             *[f"v(vth{n})" for n in range(RESISTOR_COPIES)]]
    control = [".control", f"save {' '.join(saved)}", "op"]
    control += [f"let r_{name} = v(probe)/i(v{name})" for name in resistors]
    control += [f"let k_{n} = v(vth{n})/v(vdd)" for n in range(RESISTOR_COPIES)]
    control += [f"print r_{name}" for name in resistors] + [f"print k_{n}" for n in range(RESISTOR_COPIES)]
    control += ["ac lin 1 1meg 1meg"]
    control += [f"let c_{name} = abs(imag(i(v{name})))/(2*pi*1e6)" for name in capacitors]
    control += [f"print c_{name}" for name in capacitors] + [".endc"]
    body = "\n".join([(ROOT / "benches/model/mismatch.inc").read_text(), f".param code={code}", *lines, *control])
    found = spice.values(spice.run("pairing", body, header=mismatch_header()))

    def ratio(prefix, replica, stage_name, copies):
        """replica over the mean of the three stages, each against its own mean"""
        own = np.array(spice.require(found, *[f"{prefix}_{replica}{n}" for n in range(copies)]))
        stages = [np.array(spice.require(found, *[f"{prefix}_{stage_name}{n}_{stage}" for n in range(copies)]))
                  for stage in (1, 2, 3)]
        value = own / own.mean() / np.mean([stage / stage.mean() for stage in stages], axis=0)
        return value / value.mean()

    resistance = ratio("r", "rep", "cross", RESISTOR_COPIES)
    capacitance = ratio("c", "vc", "bottom", CAPACITOR_COPIES)
    divider = np.array(spice.require(found, *[f"k_{n}" for n in range(RESISTOR_COPIES)]))
    spreads = [resistance.std(ddof=1), capacitance.std(ddof=1), (divider / divider.mean()).std(ddof=1)]
    if not all(np.isfinite(spread) and spread > 0 for spread in spreads):
        raise spice.SimulationError("the copies of the pairing bench do not differ, so no mismatch was drawn")
    return float(math.hypot(spreads[0], spreads[1])), float(spreads[2]), float(spreads[0]), float(spreads[1])


def draws(seed):
    """the comparator's offset, the replica-to-filter ratio and the divider's ratio, in sigmas, for one seed"""
    return np.random.default_rng(seed).standard_normal(3)


def simulate(vdd, a0_db, gbw_eff_mhz, rc_zero_ns, rc_step_ns, offset, ratio_error, divider_error):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise spice.SimulationError("iverilog and vvp must be on PATH")
    folder = spice.setting()[0]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches" / "model"), "-o", "model.vvp",
                            *[str(ROOT / source) for source in SOURCES]],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode:
        raise spice.SimulationError(f"iverilog failed: {build.stderr.strip()[:300]}")
    arguments = {"vdd": vdd, "a0": 10 ** (a0_db / 20), "gbw_eff_hz": gbw_eff_mhz * 1e6,
                 "rc_zero_ns": rc_zero_ns, "rc_step_ns": rc_step_ns, "offset": offset, "ratio_error": ratio_error,
                 "divider_error": divider_error}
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


def transistor_centres(vdd, codes):
    """centres of the transistor filter at the codes, in one run"""
    seeds = circuit.seeded("ac", circuit.testbench(vdd, codes[0]))
    figures = calibrated.responses(vdd, codes, "model", seeds)
    return {code: figures[code]["centre_mhz"] * 1e6 for code in codes}


def work():
    """the nominal replica alone, or with --at sweep=1 also the spreads, one seed's draws from them and the
    transistor filter at the QUOTED codes, which make model-sweep needs"""
    _, _, netlist, _, vdd = spice.setting()
    extracted.check(netlist.read_text())
    sweep = bool(os.environ.get("SIGNOFF_SWEEP"))

    a0_db, gbw_eff_mhz = ota()
    rc_zero_ns, rc_step_ns = replica()
    result = {"a0_db": a0_db, "gbw_eff_mhz": gbw_eff_mhz, "rc_zero_ns": rc_zero_ns, "rc_step_ns": rc_step_ns}
    offset = ratio_error = divider_error = 0.0
    if sweep:
        expected = expected_code(rc_zero_ns, rc_step_ns)
        offset_mean, offset_sigma = strongarm(vdd, expected)
        ratio_sigma, divider_sigma, resistor_sigma, bank_sigma = pairing(expected)
        offset_draw, ratio_draw, divider_draw = draws(int(os.environ.get("SIGNOFF_SEED") or 1))
        offset = offset_mean + offset_draw * offset_sigma
        ratio_error = ratio_draw * ratio_sigma
        divider_error = divider_draw * divider_sigma
        result |= {"expected_code": expected, "offset_mean_mv": offset_mean * 1e3, "offset_sigma_mv": offset_sigma * 1e3,
                   "ratio_sigma_pct": ratio_sigma * 100, "resistor_sigma_pct": resistor_sigma * 100,
                   "bank_sigma_pct": bank_sigma * 100, "divider_sigma_pct": divider_sigma * 100}
    result |= {"offset_mv": offset * 1e3, "ratio_error_pct": ratio_error * 100, "divider_error_pct": divider_error * 100}

    code, cycles = simulate(vdd, a0_db, gbw_eff_mhz, rc_zero_ns, rc_step_ns, offset, ratio_error, divider_error)
    centres = model_centres()
    quoted = QUOTED if sweep else []
    transistor = transistor_centres(vdd, sorted({code, *quoted}))

    result |= {"code": code, "done_cycles": cycles, "transistor_centre_mhz": transistor[code] / 1e6}
    for quote in quoted:
        result[f"transistor_centre_code{quote}_mhz"] = transistor[quote] / 1e6
    for suffix, centre in zip(FACTORS, centres):
        result[f"model_centre{suffix}_mhz"] = centre / 1e6
    result["centre_agreement_pct"] = 100 * abs(centres[0] - transistor[code]) / transistor[code]
    return result


if __name__ == "__main__":
    spice.main(work)
