#!/usr/bin/env python3
"""Write a loop deck with a chosen set of blocks as transistors and the rest as stand-ins."""

import argparse
import re
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent
REPO = MODEL.parent
TEMPLATE = MODEL / "loop_behavioural.sp"
PDK_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

BLOCKS = ("bias", "pfd", "cp", "lpf", "qvco", "div2_cml", "div16_tspc", "cml2cmos", "iqsense")

# qvco.spice is the level above its leaves and does not include them
TRANSISTOR_FILES = {
    "qvco": ("qvco", "qvco_core", "qvco_array", "coil"),
}

INCLUDE = re.compile(r"^\.include\s+standin/(\w+)\.spice\s*$")
PATH_LINE = re.compile(r"^(\.include|pre_osdi)\s+(\S+)\s*$")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=")
TRAN = re.compile(r"^\.tran\s")

OSDI = ("wq_bias", "wq_gate", "wq_latch", "wq_pump", "wq_qvco", "wq_switch", "wq_phase_vco")

# blocks that the phase-domain loop takes from either side; the oscillator and dividers are one
# phase integrator at the divider's rate
PHASE_BLOCKS = ("bias", "pfd", "cp", "lpf")
C1_NODE = {True: "xlpf.nz", False: "xlpf.c1top"}

# the reference that the detector compares, after its replica, on either side
REFERENCE = "ref_late"
TREF = 12.8e-9


def transistor_includes(block, spice_dir):
    lines = []
    for name in TRANSISTOR_FILES.get(block, (block,)):
        path = spice_dir / f"{name}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"no transistor netlist {path} for block {block}")
        lines.append(f".include {path}")
    return lines


def build(transistors, header=None, corner="tt", params=None, tran=None, output="loop.txt",
          spice_dir=REPO / "spice"):
    transistors = set(transistors)
    unknown = transistors - set(BLOCKS)
    if unknown:
        raise ValueError(f"unknown blocks: {', '.join(sorted(unknown))}")
    params = dict(params or {})

    lines = []
    for number, line in enumerate(TEMPLATE.read_text().splitlines()):
        if number == 0:
            kind = ", ".join(sorted(transistors)) if transistors else "none"
            lines.append(f"{line}, transistor blocks: {kind}")
            continue

        include = INCLUDE.match(line)
        if include and include.group(1) in transistors:
            lines.extend(transistor_includes(include.group(1), spice_dir))
            continue

        path = PATH_LINE.match(line)
        if path:
            target = (MODEL / path.group(2)).resolve()
            if target.name == "pll.spice" and transistors:
                # the kit goes ahead of the first transistor block
                lines.append(f".include {Path(header).resolve()}" if header
                             else f".lib {PDK_LIBRARY} {corner}")
            lines.append(f"{path.group(1)} {target}")
            continue

        param = PARAM.match(line)
        if param and param.group(1) in params:
            lines.append(f".param {param.group(1)}={params.pop(param.group(1))}")
            continue

        if tran and TRAN.match(line):
            lines.append(f".tran {tran}")
            continue

        if line.startswith("wrdata "):
            line = re.sub(r"^wrdata\s+\S+", f"wrdata {output}", line)

        lines.append(line)

    if params:
        raise ValueError(f"no .param line for: {', '.join(sorted(params))}")
    return "\n".join(lines) + "\n"


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def pump_standin(iunit, mismatch):
    """cp stand-in with a measured unit current and up/down mismatch."""
    if not iunit > 0 or not -1 < mismatch < 1:
        raise ValueError(f"pump unit current {iunit:.3e} A or mismatch {mismatch:.3f} out of range")
    return [
        ".subckt cp up upb dn dnb en icode0 icode1 icode2 vpre vpsel vmid vend vcp nb ipump vdd vss",
        "npump up dn en icode0 icode1 icode2 vpre vpsel vmid vend vcp vdd vss pump_model",
        f".model pump_model wq_pump iunit={iunit:.6e} mismatch={mismatch:.6f} rpre=400",
        ".ends cp",
    ]


def lpf_standin(r1, c1, c2, r3, c3):
    """lpf stand-in with measured values; node names as in standin/lpf.spice."""
    values = (r1, c1, c2, r3, c3)
    if not all(value > 0 for value in values):
        raise ValueError(f"filter values must be positive: {values}")
    return [
        ".subckt lpf vcp vtune vpre vdd vss",
        f"r1 vcp c1top {r1:.6e}",
        f"c1 c1top vss {c1:.6e}",
        f"c2 vcp vss {c2:.6e}",
        f"r3 vcp vtune {r3:.6e}",
        f"c3 vtune vss {c3:.6e}",
        "nshort vcp c1top vpre vdd vss short_model",
        ".model short_model wq_switch ron=100",
        ".ends lpf",
    ]


# The logic in the phase-domain loop. Its ports keep their names as deck nodes except those
# listed here. The logic's preset outputs go to nodes of their own, because the run starts at the
# lock point's vtune. The logic's div_rst goes to the detector, whose retiming flop releases the
# dividers through rst_div.
LOGIC_NODES = {"vpre": "vpre_logic", "vpsel": "vpsel_logic", "ref_pfd": "ref_late"}
DIVIDER_RESET = "rst_div"
LOGIC_DRIVEN = ("cp_en", "vco_en", "b0", "b1", "b2", "b3", "icode0", "icode1", "icode2")
LOGIC_EDGE = 100e-12
LOGIC_WAVES = ("lock", "cal_err", "div_rst", "pfd_rst", "cp_en", "band", "trim", "icode")
CODE_BITS = {"band": [f"b{k}" for k in range(4)], "trim": [f"t{k}" for k in range(5)],
             "icode": [f"icode{k}" for k in range(3)]}


def logic_lines(supply, logic):
    """The logic in d_cosim with its bridges, reset and register bus.

    logic holds the library, reset_release and writes ((time, register, value), as in
    model.logic_loop.Run). Its clock is the reference at the pll's pin.
    """
    from model import logic_loop

    library = Path(logic["library"])
    if not library.is_file():
        raise FileNotFoundError(f"no logic library {library} (make rtl)")
    fref = 1 / TREF
    run = logic_loop.Run(TREF, reset_release=logic["reset_release"], writes=logic["writes"])
    inputs = [LOGIC_NODES.get(name, name) for name in logic_loop.INPUTS]
    outputs = [LOGIC_NODES.get(name, name) for name in logic_loop.OUTPUTS]
    lines = [
        # logic pins and their routes
        "c_pin_fdiv fdiv_logic vss 5f",
        "c_pin_win win_logic vss 5f",
        "v_iq_cmp iq_cmp 0 0",
        "v_standby standby 0 0",
        f"v_rst_n rst_n 0 pwl({logic_loop.pwl([(0, 0), (logic['reset_release'], 1)], supply, LOGIC_EDGE)})",
    ]
    for name, points in logic_loop.bus_events(run, fref).items():
        lines.append(f"v_{name} {name} 0 pwl({logic_loop.pwl(points or [(0, 0)], supply, LOGIC_EDGE)})")
    lines += [
        f"a_in [{' '.join(inputs)}] [{' '.join(f'd_{name}' for name in inputs)}] adc",
        f"a_ctrl [{' '.join(f'd_{name}' for name in inputs)}] "
        f"[{' '.join(f'q_{name}' for name in outputs)}] null ctrl",
        f"a_out [{' '.join(f'q_{name}' for name in outputs)}] [{' '.join(outputs)}] dac",
        f".model adc adc_bridge in_low={supply / 2:.4g} in_high={supply / 2:.4g} "
        "rise_delay=1e-12 fall_delay=1e-12",
        f".model dac dac_bridge out_low=0 out_high={supply:.4g} out_undef={supply / 2:.4g} "
        f"t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e}",
        f'.model ctrl d_cosim delay=50e-12 simulation="{library}"',
    ]
    return lines


def phase_loop(transistors, *, supply, band, icode, oscillator, vtune, ref_delay, pfd_release,
               stop, output, netlist=None, header=None, corner="tt", max_step=20e-12,
               c_varactor=0.7e-12, pump=None, lpf=None, logic=None, spice_dir=REPO / "spice",
               osdi_dir=REPO / "build" / "model"):
    """Loop deck with the oscillator and both dividers as one phase integrator.

    The oscillator runs at f / 32, so fdiv comes from a comparator on its output and the time
    step follows the reference instead of the carrier. oscillator holds the wq_qvco parameters
    (the fitted band frequency, kvco, kvco2, vcenter and phase0, the cycle count at t = 0).
    pump (iunit, mismatch) and lpf (r1, c1, c2, r3, c3) replace the nominal stand-ins with
    values measured at a corner.

    With logic (see logic_lines) the logic in d_cosim drives the codes, enables, div_rst and
    pfd_rst, pfd_release is not used, and oscillator holds wq_phase_vco parameters instead (band
    table and latency), whose dividers the logic's release resets.
    """
    transistors = set(transistors)
    unknown = transistors - set(PHASE_BLOCKS)
    if unknown:
        raise ValueError(f"blocks not in the phase-domain loop: {', '.join(sorted(unknown))}")
    if netlist and transistors != set(PHASE_BLOCKS):
        raise ValueError("a whole netlist defines every block, so all of "
                         f"{', '.join(PHASE_BLOCKS)} must then be transistors")
    if not 0 <= band < 16 or not 0 <= icode < 8:
        raise ValueError(f"band {band} or pump code {icode} out of range")

    kind = ", ".join(sorted(transistors)) if transistors else "none"
    lines = [f"* wolquad loop, phase-domain oscillator and dividers, transistor blocks: {kind}",
             ".option method=trap reltol=1e-4"]
    if logic:
        # With XSPICE devices present ngspice drops trtol from 7 to 1, which made the run about
        # 1.5 times slower, so the analog-only value is set back.
        lines.append(".option xtrtol=7")
    if transistors:
        lines.append(f".include {Path(header).resolve()}" if header else f".lib {PDK_LIBRARY} {corner}")
    if netlist:
        lines.append(f".include {Path(netlist).resolve()}")
    measured = {"cp": pump_standin(**pump) if pump else None,
                "lpf": lpf_standin(**lpf) if lpf else None}
    for block in PHASE_BLOCKS:
        if block in transistors and measured.get(block):
            raise ValueError(f"measured values given for {block}, which is on transistors")
        if block in transistors and not netlist:
            lines.extend(transistor_includes(block, spice_dir))
        elif measured.get(block):
            lines.extend(measured[block])
        elif block not in transistors:
            lines.append(f".include {MODEL / 'standin' / f'{block}.spice'}")

    # supply, reference through 50 Ohm, codes
    edge = 50e-12
    lines += [
        f"vdd vdd 0 {supply}",
        "vss vss 0 0",
        f"v_ref_source ref_source 0 pulse(0 {supply} {ref_delay:.6e} {edge} {edge} "
        f"{TREF / 2 - edge:.6e} {TREF:.6e})",
        "r_ref_source ref_source ref 50",
    ]
    levels = {"en": 1, "vco_en": 1, "cp_en": 1, "vpre": 0, "vpsel": 0}
    levels.update({f"b{k}": bit for k, bit in enumerate(bits(band, 4))})
    levels.update({f"icode{k}": bit for k, bit in enumerate(bits(icode, 3))})
    if logic:
        levels = {name: level for name, level in levels.items() if name not in LOGIC_DRIVEN}
        lines += logic_lines(supply, logic)
    else:
        lines.append(f"v_pfd_rst pfd_rst 0 pwl(0 {supply} {pfd_release:.6e} {supply} "
                     f"{pfd_release + edge:.6e} 0)")
    lines += [f"v_{name} {name} 0 {supply * level}" for name, level in levels.items()]

    # blocks
    lines += [
        "xbias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss bias",
        f"xpfd ref fdiv pfd_rst up upb dn dnb {'div_rst' if logic else 'vss'} rst_div ref_late "
        "vdd vss pfd",
        "xcp up upb dn dnb cp_en icode0 icode1 icode2 vpre vpsel vmid vend vcp nb ipump vdd vss cp",
        "xlpf vcp vtune vpre vdd vss lpf",
        f"c_varactor vtune vss {c_varactor:.4g}",
    ]
    card = " ".join(f"{name}={value:.10g}" for name, value in oscillator.items())
    if logic:
        # The dividers are also held in reset until the logic's own reset ends, because every
        # logic output is low at the operating point and the phase integrator has none then.
        hold = logic["reset_release"]
        lines += [
            f"v_divider_hold divider_hold 0 pwl(0 {supply} {hold:.6e} {supply} {hold + edge:.6e} 0)",
            f"ndivider_reset {DIVIDER_RESET} divider_hold vdd divider_reset vdd vss gate_or",
            ".model gate_or wq_gate op=3 rout=1k cout=10f",
            "nosc fdiv fdiv_logic win_logic vtune b0 b1 b2 b3 vco_en divider_reset skew vdd vss "
            "oscillator",
            "v_skew skew 0 0",
            f".model oscillator wq_phase_vco {card}",
        ]
    else:
        lines += [
            "nosc ip in qp qn vtune b0 b1 b2 b3 vss vss vss vss vss vco_en vdd vss oscillator",
            "ncompare ip in vco_en fdiv_raw vdd vss gate_compare",
            "ndrive fdiv_raw vss vdd fdiv vdd vss gate_drive",
            f".model oscillator wq_qvco divide=32 sharpness=4 {card}",
            ".model gate_compare wq_gate op=6 vwindow=0.05 rout=1k cout=10f",
            ".model gate_drive wq_gate op=0 rout=1k cout=10f",
        ]
    waves = [REFERENCE, "fdiv", "vtune"] + (list(LOGIC_WAVES) if logic else [])
    codes = []
    if logic:
        for code, nodes in CODE_BITS.items():
            total = " + ".join(f"v({node}) * {2 ** k}" for k, node in enumerate(nodes))
            codes.append(f"let {code} = ({total}) / {supply}")
    lines += [

        # preset to the lock point
        f".ic v(vcp)={vtune:.5f} v(vtune)={vtune:.5f} v({C1_NODE['lpf' in transistors]})={vtune:.5f}",

        ".control",
        *[f"pre_osdi {osdi_dir / f'{name}.osdi'}" for name in OSDI],
        "set num_threads=1",
        f"tran 2p {stop:.6e} 0 {max_step:.4e}",
        "rusage time",
        *codes,
        "set numdgt=14",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} {' '.join(waves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--transistors", default="",
                        help="comma-separated blocks taken from spice/: " + ", ".join(BLOCKS))
    parser.add_argument("--header", help="corner header to include instead of the PDK library")
    parser.add_argument("--corner", default="tt", help="PDK library section when no header is given")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="override a .param of the deck, e.g. t_release=2.3n")
    parser.add_argument("--tran", help="replacement .tran arguments, e.g. '2p 1u 0 4p'")
    parser.add_argument("--data", default="loop.txt", help="wrdata output file")
    parser.add_argument("--out", required=True, help="deck to write")
    args = parser.parse_args(argv)

    transistors = [name for name in args.transistors.split(",") if name]
    params = dict(item.split("=", 1) for item in args.param)
    try:
        deck = build(transistors, args.header, args.corner, params, args.tran, args.data)
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"loop_deck: {error}")
    Path(args.out).write_text(deck)


if __name__ == "__main__":
    main()
