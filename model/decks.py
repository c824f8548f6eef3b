"""The model bench's decks, filled in for one corner."""

import os
import re
from pathlib import Path

from .errors import ModelError
from .spice import Deck, subcircuits

HERE = Path(__file__).resolve().parent
TEMPLATES = HERE / "decks"

MISMATCH_COPIES = 40
COMPARATOR_COPIES = 30
BISECTION_STEPS = 8
BISECTION_SPAN = 8e-3

# the bias block's currents for the lna and stage 2 amplifiers and for the trim dac, as designed
BIAS_CURRENT = 1e-6
DAC_BIAS_CURRENT = 180e-9

# dac states of the mismatch copies: code, half-step cell
DAC_STATES = [(31, 0), (31, 1)] + [(31 - (1 << bit), 0) for bit in range(5)]


def pwl(levels):
    points = ", ".join(f"{index}, {level!r}" for index, level in enumerate(levels))
    return f"pwl(v(state), {points})"


def fill(text, corner):
    text = (text.replace("@HEADER@", corner["header"]).replace("@NETLIST@", corner["netlist"])
            .replace("@ROOT@", corner["root"]).replace("@VDD@", repr(corner["vdd"])))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise ModelError(f"deck placeholders not filled: {left}")
    return text


def template(name, corner):
    return Deck(f"{name}.sp", fill((TEMPLATES / f"{name}.sp").read_text(), corner))


def head(title, corner, mismatch=False):
    lines = [f"model bench: {title}", f".include {corner['header']}"]
    if mismatch:
        # every instance below draws its own mismatch, with the header's fixed seed
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".include {corner['netlist']}", ""]
    return lines


def channel_noise(corner):
    """The channel's .noise in the configuration of benches/noise.sp, in run."""
    root = Path(corner["root"])
    top = (root / "ip" / "kelsense.sp").read_text()
    cells = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", top)))
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise ModelError(f"no standard cell netlist {library}")
    top = "\n".join(line for line in top.splitlines() if not line.lower().startswith(".include"))

    bench = (root / "benches" / "noise.sp").read_text().splitlines()
    if ".control" not in bench:
        raise ModelError("benches/noise.sp has no control section")
    body = []
    for line in bench[1:bench.index(".control")]:
        if line.lower().startswith(".include"):
            included = line.split()[1]
            if included.endswith("kelsense.sp"):
                continue
            line = f".include {root / 'benches' / included}"
        body.append(line)

    lines = head("channel noise in run, as benches/noise.sp", corner)
    lines += [subcircuits(library, cells), top, ""] + body
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "noise v(vout) velectrode_diff dec 20 10 5k",
        "let channel_noise_v = inoise_total",
        'echo "channel_noise_v = $&channel_noise_v"',
        "setplot previous",
        "wrdata channel_noise.txt inoise_spectrum",
        ".endc",
        ".end",
    ]
    return Deck("channel.sp", "\n".join(lines) + "\n")


def mismatch(corner, copies=MISMATCH_COPIES):
    """Copies of each offset source, one deck a block, because one operating point of all of them
    together needs long gmin stepping. The amplifiers and the DAC take the bias block's nominal
    currents from ideal sinks, so their copies carry their own mismatch only."""
    vdd = corner["vdd"]
    common = ["vdd vdd 0 {vdd}", "vreference reference 0 {vdd*5/18}", "vhalf half 0 {vdd/2}", ""]
    control = ["", ".option gmin=1e-15", "", ".control", "set num_threads=1"]

    lna = head(f"{copies} mismatch copies of the lna amplifier as a follower", corner, mismatch=True)
    lna += [f".include {corner['root']}/ip/ota_lna.sp"] + common
    stage2 = head(f"{copies} mismatch copies of the stage 2 amplifier as a follower", corner, mismatch=True) + common
    network = head(f"{copies} mismatch copies of the stage 2 network, output at vdd/2 and summing node at vcm", corner, mismatch=True) + common
    vcm = head(f"{copies} mismatch copies of the bias block", corner, mismatch=True) + common
    dac = head(f"{copies} mismatch copies of the trim dac into a node held at vcm", corner, mismatch=True) + common
    # the dac inputs follow a state index, so one dc sweep steps through the states from each solution to the next
    dac += ["vstate state 0 0"]
    for bit in range(5):
        levels = [vdd * ((code >> bit) & 1) for code, _ in DAC_STATES]
        dac += [f"bt{bit} t{bit} 0 v = {pwl(levels)}", f"bt{bit}_b t{bit}_b 0 v = {pwl([vdd - level for level in levels])}"]
    levels = [vdd * half for _, half in DAC_STATES]
    dac += [f"bsearch search 0 v = {pwl(levels)}", f"bsearch_b search_b 0 v = {pwl([vdd - level for level in levels])}", ""]
    for copy in range(copies):
        lna += [f"ilna_{copy} ib_lna_{copy} 0 {BIAS_CURRENT!r}",
                f"xota_lna_{copy} vdd 0 reference lna_{copy} lna_{copy} ib_lna_{copy} 0 ota_lna"]
        stage2 += [f"ist2_{copy} ib_st2_{copy} 0 {BIAS_CURRENT!r}",
                   f"xota_st2_{copy} vdd 0 reference st2_{copy} st2_{copy} ib_st2_{copy} ota_stage2"]
        network += [f"vr2_{copy} half r2_{copy} 0", f"vsum_{copy} reference sum_{copy} 0", f"vr3_{copy} r3_{copy} 0 0",
                    f"xfeedback_{copy} r2_{copy} sum_{copy} reference r3_{copy} stage2_feedback"]
        vcm += [f"xbias_{copy} vdd 0 0 vdd vcm_{copy} vdd vdd vdd bias"]
        dac += [f"idac_{copy} ib_dac_{copy} 0 {DAC_BIAS_CURRENT!r}", f"vdac_{copy} reference dac_{copy} 0",
                f"xdac_{copy} vdd 0 dac_{copy} ib_dac_{copy} t4 t4_b t3 t3_b t2 t2_b t1 t1_b t0 t0_b search search_b trim_dac"]

    lna += control + ["op"]
    stage2 += control + ["op"]
    network += control + ["op"]
    vcm += control + ["op"]
    for copy in range(copies):
        lna += [f"let value = v(lna_{copy}) - v(reference)", f'echo "lna_offset = {copy} $&value"']
        stage2 += [f"let value = v(st2_{copy}) - v(reference)", f'echo "stage2_offset = {copy} $&value"']
        network += [f"let value = (v(half) - v(reference))/v(reference)*i(vr3_{copy})/i(vr2_{copy})",
                    f'echo "resistor_ratio = {copy} $&value"']
        vcm += [f"let value = v(vcm_{copy}) - v(xbias_{copy}.filt)", f'echo "buffer_offset = {copy} $&value"',
                f"let value = v(xbias_{copy}.tap) - v(reference)", f'echo "divider_error = {copy} $&value"']

    dac += control + [f"dc vstate 0 {len(DAC_STATES) - 1} 1"]
    for state in range(len(DAC_STATES)):
        for copy in range(copies):
            dac += [f"let value = -i(vdac_{copy})[{state}]", f'echo "dac_{state} = {copy} $&value"']

    finish = [".endc", ".end"]
    return [Deck(f"mismatch_{name}.sp", "\n".join(lines + finish) + "\n")
            for name, lines in (("lna", lna), ("stage2", stage2), ("network", network), ("vcm", vcm), ("dac", dac))]


def comparator(corner, copies=COMPARATOR_COPIES, steps=BISECTION_STEPS, span=BISECTION_SPAN):
    """Copies of the comparator, each bisected on single decisions from rest, as benches/comparator_offset.sp."""
    lines = head(f"{copies} mismatch copies of the comparator, bisection of single decisions", corner, mismatch=True)
    lines += [
        "vdd vdd 0 {vdd}",
        "vclk clk 0 pulse(0 {vdd} 2u 2n 2n 0.5u 16u)",
        "vmid_source mid_source 0 {vdd/2}",
        "",
        "* vout through an estimate of stage 2's output impedance with the adc capacitor, vmid through 10 kohm and 10 pF",
    ]
    for copy in range(copies):
        lines += [
            f"vout_{copy} out_source_{copy} 0 {{vdd/2}}",
            f"rout_{copy} out_source_{copy} vout_{copy} 1k",
            f"cout_{copy} vout_{copy} 0 2p",
            f"rmid_{copy} mid_source vmid_{copy} 10k",
            f"cmid_{copy} vmid_{copy} 0 10p",
            f"xcmp_{copy} vdd 0 vout_{copy} vmid_{copy} clk out_{copy} comparator",
            f"cload_{copy} out_{copy} 0 5f",
        ]
    half = corner["vdd"] / 2
    lines += ["", ".control", "set num_threads=1", "setplot const",
              f"let low = vector({copies})*0 - {span!r}", f"let high = vector({copies})*0 + {span!r}",
              f"let middle = vector({copies})*0", "let undecided = 0"]
    for _ in range(steps):
        lines.append("let const.middle = (const.low + const.high)/2")
        for copy in range(copies):
            lines += [f"let level = {half!r} + const.middle[{copy}]", f"alter vout_{copy} dc = $&level"]
        lines.append("tran 1n 2.5u 0 10n")
        # outm falls when vout is above vmid
        for copy in range(copies):
            lines += [
                f"meas tran outm_end find v(xcmp_{copy}.outm) at=2.45u",
                f"meas tran outp_end find v(xcmp_{copy}.outp) at=2.45u",
                "if abs(outm_end - outp_end) lt 1.2",
                "  let const.undecided = const.undecided + 1",
                "end",
                "if outm_end lt outp_end",
                f"  let const.high[{copy}] = const.middle[{copy}]",
                "else",
                f"  let const.low[{copy}] = const.middle[{copy}]",
                "end",
            ]
    for copy in range(copies):
        lines += [f"let value = (const.low[{copy}] + const.high[{copy}])/2", f'echo "comparator_offset = {copy} $&value"']
    lines += ['echo "undecided = $&const.undecided"', ".endc", ".end"]
    return Deck("comparator.sp", "\n".join(lines) + "\n")
