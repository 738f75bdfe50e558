"""Block runs that give the model its parameters at one corner."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import capacitors
from model.converter import Comparator, Parameters, metastable_input
from model.metrics import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
LSB_V = 2.0 / 648

# fixed mismatch seeds of the model's die: TCMP1, TCMP2, BCMP and the capacitors
SEED_UPPER = 101
SEED_LOWER = 102
SEED_BINARY = 103
SEED_CAPACITORS = 104

# clock high time that a comparator has to resolve in, less the edge
DECISION_WINDOW_NS = 245.0

# common-mode step of the offset runs that give the slope
CM_LOW_V = 0.4
CM_STEP_V = 0.5 - CM_LOW_V

# binary step of the preamplifier memory runs, in LSB
MEMORY_STEP_LSB = 8

# samp_offset's figures in mV for each DAC, as steps when the top plates open and drifts a cycle
SAMPLING_FIGURES = [f"{dac}_{figure}" for dac in ("a", "b")
                    for figure in ("offset_mv", "cm_mv", "drift_mv", "cm_drift_mv")]

# half range and final bracket of each trim search, in mV
SEARCH_MV = {"tcmp_offset": (80.0, 160.0 / 2048), "bcmp_offset": (20.0, 40.0 / 1024),
             "bcmp_history": (16.0, 32.0 / 1024)}

# first input of the bcmp_history runs, which forces the decision before the one measured
FORCED_V = {"binary_after_0": -20e-3, "binary_after_1": 20e-3}


class BlockError(RuntimeError):
    pass


def checked_offset(bench, offset_mv):
    """A trim search's result, refused where the search ran into the end of its range."""
    if bench not in SEARCH_MV:
        raise BlockError(f"{bench}: no search range known")
    half_range, bracket = SEARCH_MV[bench]
    if not abs(offset_mv) <= half_range - bracket:
        raise BlockError(f"{bench}: the search ended at {offset_mv:.3f} mV, at the end of its "
                         f"+-{half_range:.0f} mV range")
    return offset_mv


def die_label(seed):
    """How a block run's die is named in the log: its mismatch seed, or nominal."""
    return "nominal" if seed is None else f"mismatch seed {seed}"


class Corner:
    """The corner that signoff hands a command bench: header, netlist and run folder."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.netlist_text = self.netlist.read_text()
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.temperature = float(os.environ["SIGNOFF_TEMP"])
            self.vref = float(os.environ["SIGNOFF_VREF"])
        except KeyError as missing:
            raise BlockError(f"{missing} is not set; run this bench through signoff") from None
        self.models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"

    def mismatch_header(self, seed):
        """The corner's header with the kit's mismatch sections and a fixed seed."""
        lines = []
        for line in self.header.splitlines():
            match = re.match(r"^(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)$", line)
            if match and not match.group(3).endswith("_mismatch"):
                line = f"{match.group(1)}{match.group(3)}_mismatch"
            if line.lower().startswith(".option seed"):
                line = f".option seed={seed}"
            lines.append(line)
        if not any(line.lower().startswith(".option seed") for line in lines):
            lines.append(f".option seed={seed}")
        return "\n".join(lines) + "\n"


def bench_deck(corner, bench, header, edits=(), before_end=()):
    """A bench deck of the project with this corner's header and netlist in front.

    Each edit is (old, new) and must match once. Lines in before_end go just above .endc.
    """
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    for old, new in edits:
        if body.count(old) != 1:
            raise BlockError(f"{bench}: edit target {old!r} found {body.count(old)} times")
        body = body.replace(old, new)
    if before_end:
        if body.count(".endc") != 1:
            raise BlockError(f"{bench}: no single .endc")
        body = body.replace(".endc", "\n".join(before_end) + "\n.endc")
    return f"{title}\n{header}.include {corner.netlist}\n{inline_includes(body)}"


def inline_includes(text):
    """Copy each .include of a project file in place, with $ROOT filled in, as signoff does."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines.append(inline_includes((ROOT / match.group(1)).read_text()))
        else:
            lines.append(line.replace("$ROOT/", f"{ROOT}/"))
    return "\n".join(lines)


def run_deck(folder, deck, figures):
    """Run one deck in its own folder and return the named figures it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    printed = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    missing = [name for name in figures if name not in printed or not np.isfinite(printed[name])]
    if result.returncode != 0 or missing:
        raise BlockError(f"{folder}: ngspice exit {result.returncode}, missing {missing}; "
                         f"see {folder / 'run.log'}")
    return {name: printed[name] for name in figures}


class Runs:
    """The block runs of one corner, on a small pool of single-threaded ngspice runs."""

    def __init__(self, corner, mismatch, noise=True, workers=2):
        self.corner = corner
        self.mismatch = mismatch
        self.noise = noise
        self.workers = workers
        self.folder = corner.folder / ("blocks_mismatch" if mismatch else "blocks")

    def header(self, seed):
        """The corner's nominal header, or its mismatch sections at a fixed seed."""
        return self.corner.header if seed is None else self.corner.mismatch_header(seed)

    def jobs(self):
        """(name, bench, seed, edits, extra control lines, figures) of every run.

        Only the offsets belong to the model's die; every other run is nominal (seed None).
        """
        upper = SEED_UPPER if self.mismatch else None
        lower = SEED_LOWER if self.mismatch else None
        binary = SEED_BINARY if self.mismatch else None
        cm_low = [(".param vdiff=0 vcm=0.5", f".param vdiff=0 vcm={CM_LOW_V}")]
        # the trim search of bcmp is the longest run, so it goes first
        jobs = [
            ("binary_offset", "bcmp_offset", binary, [], [], ["offset_mv"]),
        ]
        jobs += [
            (name, "bcmp_history", binary, [(".param vdiff=0 vcm=0.5 vfirst=20m",
                                              f".param vdiff=0 vcm=0.5 vfirst={forced}")], [], ["offset_mv"])
            for name, forced in FORCED_V.items()
        ]
        jobs += [
            ("upper_offset", "tcmp_offset", upper, [], [], ["offset_mv"]),
            ("upper_offset_cm", "tcmp_offset", upper, cm_low, [], ["offset_mv"]),
            ("driver_settling", "dacdrv_settle", None, [], [], ["residue_lsb"]),
            ("preamp_memory", "bpre_memory", None, [],
             [], ["start_error_lsb", "step_up_error_lsb", "step_down_error_lsb"]),
            ("sampling_offset", "samp_offset", None, [], [], SAMPLING_FIGURES),
            ("sampling", "bootsw_thd", None, [("save xhalf.t1_0", "save in xhalf.t1_0"),
                                           ("linearize q", "wrdata sampling.txt q v(in)\nlinearize q")],
             [], ["thd_dbc"]),
        ]
        if self.noise:
            jobs += [
                ("upper_noise", "tcmp_noise", None, [], [], ["noise_mv"]),
                ("binary_noise", "bcmp_noise", None, [], [], ["noise_mv"]),
                ("upper_time_10mv", "tcmp_energy", None, [], [], ["decision_ns"]),
                ("upper_time_1mv", "tcmp_energy", None,
                 [(".param vin_diff=10m", ".param vin_diff=1m")], [], ["decision_ns"]),
                ("binary_time_1mv", "bcmp_delay", None, [], [], ["delay_ns"]),
                ("binary_time_10mv", "bcmp_delay", None,
                 [("vstep=1m", "vstep=10m")], [], ["delay_ns"]),
            ]
        if self.mismatch:
            jobs += [
                ("lower_offset", "tcmp_offset", lower, [], [], ["offset_mv"]),
                ("lower_offset_cm", "tcmp_offset", lower, cm_low, [], ["offset_mv"]),
            ]
        return jobs

    def run(self):
        def one(job):
            name, bench, seed, edits, extra, figures = job
            print(f"blocks: running {name} ({bench}, {die_label(seed)})", flush=True)
            deck = bench_deck(self.corner, bench, self.header(seed), edits, extra)
            return name, run_deck(self.folder / name, deck, figures)

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return dict(pool.map(one, self.jobs()))


def distortion_fit(path, vcm):
    """k2 and k3 of the held level against the input: q = a1 u + a2 u^2 + a3 u^3 + a0."""
    data = read_wrdata(path, 4)
    charge, level = data[:, 1], data[:, 3]
    coefficients = np.polyfit(level - vcm, charge, 3)
    a3, a2, a1, _ = coefficients
    return a2 / a1, a3 / a1


def dac_capacitors(found, area, edge, plan_elements, rng):
    """Four halves' capacitances in element order, each unit with its own draw when rng is set."""
    result = {}
    for dac in ("a", "b"):
        result[dac] = {}
        for half in ("p", "n"):
            nodes = capacitors.node_capacitances(found, area, edge, rng)
            result[dac][half] = np.array([nodes[name] for name, _, _, _ in plan_elements])
    return result


def parameters(corner, plan_elements, mismatch, noise=True, workers=2):
    """Parameters of the corner: block runs first, then the capacitors of the netlist.

    Without noise, the noise and decision-time runs are left out and both stay at zero, as in
    a transient run on transistors.
    """
    runs = Runs(corner, mismatch, noise, workers)
    figures = runs.run()
    p = Parameters(vref=corner.vref, vx=corner.vref / 2, vcm=0.5,
                   temperature_c=corner.temperature)
    source = {}

    # capacitors from the netlist, with the kit's sigma for each unit
    rng = np.random.default_rng(SEED_CAPACITORS) if mismatch else None
    area, edge = capacitors.kit_constants(corner.header, corner.models)
    p.capacitors = dac_capacitors(capacitors.units(corner.netlist_text), area, edge, plan_elements, rng)
    source["capacitors"] = (f"{corner.netlist.name}: cap_cmim units with the kit's area and edge "
                            + (f"terms, unit sigma 1 %/sqrt(area), seed {SEED_CAPACITORS}"
                               if mismatch else "terms, no mismatch"))

    # offsets and their common-mode slope from trim searches
    def offset(name, seed):
        at_vx_mv = checked_offset("tcmp_offset", figures[f"{name}_offset"]["offset_mv"])
        at_low_mv = checked_offset("tcmp_offset", figures[f"{name}_offset_cm"]["offset_mv"])
        source[f"{name}_offset"] = (f"tcmp_offset trim search, {die_label(seed if mismatch else None)}: "
                                    f"{at_vx_mv:.3f} mV at 0.5 V, {at_low_mv:.3f} mV at {CM_LOW_V} V")
        return offset_and_slope(at_vx_mv, at_low_mv)

    upper_offset, upper_slope = offset("upper", SEED_UPPER)
    if mismatch:
        lower_offset, lower_slope = offset("lower", SEED_LOWER)
    else:
        lower_offset, lower_slope = upper_offset, upper_slope
        source["lower_offset"] = "same as the upper comparator, since both are one cell without mismatch"
    binary_offset = checked_offset("bcmp_offset", figures["binary_offset"]["offset_mv"]) * 1e-3
    source["binary_offset"] = (f"bcmp_offset trim search, {die_label(SEED_BINARY if mismatch else None)}: "
                               f"{binary_offset * 1e3:.3f} mV")

    # noise from .noise estimates
    if not noise:
        upper_noise = binary_noise = upper_limit = binary_limit = 0.0
        source["noise"] = "not run: the comparison is with a noiseless transient, so noise is off"
        source["decision_time"] = "not run: every input is taken as resolved, as in a transient"
    else:
        upper_noise, binary_noise, upper_limit, binary_limit = noise_and_time(figures, source)

    p.upper = Comparator(upper_offset, upper_slope, upper_noise, upper_limit)
    p.lower = Comparator(lower_offset, lower_slope, upper_noise, upper_limit)
    after = tuple(checked_offset("bcmp_history", figures[name]["offset_mv"]) * 1e-3 for name in FORCED_V)
    p.binary = Comparator(binary_offset, 0.0, binary_noise, binary_limit, after)
    source["binary_history"] = (f"bcmp_history trim search, {die_label(SEED_BINARY if mismatch else None)}: "
                                f"{after[0] * 1e3:.3f} mV after a 0, {after[1] * 1e3:.3f} mV after a 1, "
                                "for the second and later binary trials")
    p.thermal_noise = noise
    source["binary_cm"] = "no common-mode slope: the binary steps keep the top plates within 40 mV of VX"

    # settling residue of the drivers and the preamplifier's memory
    residue = figures["driver_settling"]["residue_lsb"]
    p.settle_fraction = settle_fraction(residue, corner.vref)
    source["settling"] = f"dacdrv_settle, nominal: {residue:.4f} LSB of a full VREF swing after 200 ns"
    memory = figures["preamp_memory"]
    p.memory_fraction, p.memory_start_fraction = memory_fractions(
        memory["start_error_lsb"], memory["step_up_error_lsb"], memory["step_down_error_lsb"])
    source["preamp_memory"] = (f"bpre_memory, nominal: start {memory['start_error_lsb']:.4f} LSB, steps "
                               f"{memory['step_up_error_lsb']:.4f} and {memory['step_down_error_lsb']:.4f} LSB "
                               "after 8-LSB steps")

    # sampling distortion of one half at -1 dBFS, 100 kHz
    p.distortion = distortion_fit(runs.folder / "sampling" / "sampling.txt", 0.5)
    source["sampling"] = (f"bootsw_thd, nominal: one half at 100 kHz, THD {figures['sampling']['thd_dbc']:.1f} dBc, "
                          f"k2 {p.distortion[0]:.3e} /V, k3 {p.distortion[1]:.3e} /V^2")

    # top-plate step and drift of the sampling network
    p.sampling_offset, p.sampling_drift = sampling_errors(figures["sampling_offset"])
    f = figures["sampling_offset"]
    source["sampling_offset"] = (
        "samp_offset, nominal, zero input: top N - top P "
        + ", ".join(f"{dac.upper()} {f[f'{dac}_offset_mv']:+.3f} mV (common mode {f[f'{dac}_cm_mv']:+.3f} mV), "
                    f"drift {f[f'{dac}_drift_mv']:+.4f} mV a cycle (common mode {f[f'{dac}_cm_drift_mv']:+.4f} mV)"
                    for dac in ("a", "b")))

    # Leave the comparators' inputs and wiring off the top plates. Their load scales every
    # comparator error at the input by the same factor, within the 2 % that the arrays allow.
    p.top_load_f = 0.0
    source["top_load"] = ("not run: no top-plate load beyond the capacitors, which understates "
                          "comparator errors at the input by up to 2 %")
    p.sources = source
    return p


def offset_and_slope(at_vx_mv, at_low_mv):
    """Offset at VX and its common-mode slope (V/V) from trim searches at 0.5 V and CM_LOW_V."""
    return at_vx_mv * 1e-3, (at_vx_mv - at_low_mv) * 1e-3 / CM_STEP_V


def sampling_errors(figures):
    """Each top plate's sampling error from a DAC's differential and common-mode figures (mV):
    e_n = e_cm + e_d / 2 and e_p = e_cm - e_d / 2, in V, for the step as the top-plate switches
    open and for the drift a clock cycle after it."""
    missing = [name for name in SAMPLING_FIGURES
               if name not in figures or not np.isfinite(figures[name])]
    if missing:
        raise BlockError(f"samp_offset: missing or not a number: {missing}")
    offset, drift = {}, {}
    for dac in ("a", "b"):
        for found, differential, common in ((offset, "offset_mv", "cm_mv"),
                                            (drift, "drift_mv", "cm_drift_mv")):
            e_d = figures[f"{dac}_{differential}"] * 1e-3
            e_cm = figures[f"{dac}_{common}"] * 1e-3
            found[dac] = {"n": e_cm + e_d / 2, "p": e_cm - e_d / 2}
    return offset, drift


def settle_fraction(residue_lsb, vref):
    """Fraction of a bottom plate's swing left after the settling window."""
    return residue_lsb * LSB_V / vref


def memory_fractions(start_lsb, step_up_lsb, step_down_lsb):
    """Fraction of the previous input that the preamplifier still shows, after a step and at its start."""
    return max(step_up_lsb, step_down_lsb) / MEMORY_STEP_LSB, start_lsb / MEMORY_STEP_LSB


def noise_and_time(figures, source):
    """Comparator noise from the .noise estimates and the decision-time law of each comparator."""
    upper_noise = figures["upper_noise"]["noise_mv"] * 1e-3
    binary_noise = figures["binary_noise"]["noise_mv"] * 1e-3
    source["noise"] = (f"tcmp_noise {upper_noise * 1e3:.3f} mV, bcmp_noise {binary_noise * 1e3:.3f} mV rms, "
                       "nominal estimates from .noise at the corner's temperature")

    # decision-time law from two overdrives
    def law(name, t_small, t_large):
        tau = max((t_small - t_large) / np.log(10), 0.0)
        limit = metastable_input(t_small, 1e-3, tau, DECISION_WINDOW_NS)
        source[f"{name}_time"] = (f"{t_small:.2f} ns at 1 mV, {t_large:.2f} ns at 10 mV, tau {tau:.2f} ns, "
                                  f"unresolved below {limit:.2e} V in {DECISION_WINDOW_NS:.0f} ns")
        return limit

    upper_limit = law("upper", figures["upper_time_1mv"]["decision_ns"],
                      figures["upper_time_10mv"]["decision_ns"])
    binary_limit = law("binary", figures["binary_time_1mv"]["delay_ns"],
                       figures["binary_time_10mv"]["delay_ns"])

    return upper_noise, binary_noise, upper_limit, binary_limit
