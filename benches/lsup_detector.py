# ==============================================================================
# lsup_detector.py  Static current and VDD-loss clear of detector variants
# ==============================================================================

import argparse
import dataclasses
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import lsup_study as S  # noqa: E402

STATIC = S.ROOT / "benches" / "lsup_detector_static.sp"
BUILD  = S.ROOT / "build" / "lsup_detector"

# ------------------------------------------------------------------------------
# Conditions and limits
# ------------------------------------------------------------------------------

# static current: every process at 125 C and VDDH 3.6 V, VDD from 1.08 V up
# to the 1.2 V devices' rated 1.65 V
HOT_PROCESSES = S.PROCESSES
HOT_TEMP      = 125
HOT_VDDH      = 3.6
VDD_LOW       = 1.08
VDD_HIGH      = 1.65
VDD_STEP      = 0.01
STATIC_MAX_NA = 10

# loss of VDD: every process at its VDD, three temperatures, both ends of VDDH
LOSS_TEMPS = (-40, 25, 125)
LOSS_VDDH  = (3.0, 3.6)

STATIC_KEYS = ("max_a0", "max_a1", "x_high", "x_low")


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Variant:
    about:   str
    md_w:    float          # MD1, MD2 (and MD3) width, um
    md_l:    float          # their length, um
    mpd_w:   float = 0.3
    mpd_l:   float = 0.4
    mnc_w:   float = 0.6
    diodes:  int   = 2      # diode-connected NMOS from VDDH to VLIM
    stacked: int   = 1      # MPD devices in series, all gated by A
    body:    str   = "VDDH" # NWell of MPD: VDDH (the island) or its source
    reservoir: tuple = ()   # W, L of the NMOS capacitor MCR on VLIM, um; none when empty


VARIANTS = {
    "earlier":      Variant("as first built", 1.0, 0.45),
    "long_diodes":  Variant("diodes 0.3/2.0", 0.3, 2.0),
    "long_both":    Variant("diodes 0.3/2.0, MPD 0.3/2.0", 0.3, 2.0, 0.3, 2.0),
    "wide_mnc":     Variant("diodes 0.3/2.0, MNC 1.5", 0.3, 2.0, mnc_w=1.5),
    "wide_mpd":     Variant("diodes 0.3/2.0, MPD 1.0/0.4", 0.3, 2.0, 1.0, 0.4),
    "third_diode":  Variant("three diodes 1.0/0.45", 1.0, 0.45, diodes=3),
    "mpd_stack":    Variant("two MPD 0.3/0.4 in series", 1.0, 0.45, stacked=2),
    "mpd_body":     Variant("diodes 0.3/5.0, MPD NWell at its source", 0.3, 5.0, body="source"),
    "long_mpd":     Variant("MPD 0.3/2.0", 1.0, 0.45, 0.3, 2.0),
    "diodes_055":   Variant("diodes 1.5/0.55, MPD 0.3/2.0", 1.5, 0.55, 0.3, 2.0),
    "no_reservoir": Variant("diodes 1.5/0.6, MPD 0.3/2.0", 1.5, 0.6, 0.3, 2.0),
    "chosen":       Variant("diodes 1.5/0.6, MPD 0.3/2.0, MCR 1.5/2.0", 1.5, 0.6, 0.3, 2.0, reservoir=(1.5, 2.0)),
}

# Edits of an extracted netlist, which keeps the drawn detector: the
# reservoir dropped, or the wiring capacitance between two nets removed.
@dataclasses.dataclass(frozen=True)
class Edit:
    about:     str
    drop:      bool  = False   # MCR removed
    uncoupled: tuple = ()      # nets whose wiring capacitance is removed


EDITS = {
    "as_drawn":     Edit("as extracted"),
    "no_reservoir": Edit("MCR removed", drop=True),
    "uncoupled":    Edit("no wiring capacitance from A to CLR", uncoupled=("A", "clr")),
}


def resized(text, variant):
    """The study netlist of the schematic with the detector of the variant."""
    def device(name):
        found = re.findall(rf"(?m)^X{name}\s.*$", text)
        if len(found) != 1:
            raise S.StudyError(f"the netlist holds {len(found)} lines of {name}, not one")
        return found[0]

    def sized(line, w, l):
        line = re.sub(r"\bw=\S+", f"w={w:g}u", line)
        return re.sub(r"\bl=\S+", f"l={l:g}u", line)

    md1, md2, mpd, mnc = device("MD1"), device("MD2"), device("MPD"), device("MNC")
    fields = mpd.split()
    if fields[1:5] != ["CLR", "A", "VLIM", "VDDH"]:
        raise S.StudyError(f"MPD is not CLR A VLIM VDDH: {mpd}")
    if md2.split()[1:4] != ["VMID", "VMID", "VLIM"]:
        raise S.StudyError(f"MD2 is not VMID VMID VLIM: {md2}")

    diodes = [sized(md1, variant.md_w, variant.md_l)]
    if variant.diodes == 3:
        diodes.append(sized(md2.replace(" VLIM ", " VLOW ", 1), variant.md_w, variant.md_l))
        diodes.append(sized(f"XMD3 VLOW VLOW VLIM VSS {' '.join(md2.split()[5:])}", variant.md_w, variant.md_l))
    elif variant.diodes == 2:
        diodes.append(sized(md2, variant.md_w, variant.md_l))
    else:
        raise S.StudyError(f"{variant.diodes} diodes are not drawn by the study")

    stack, source = [], "VLIM"
    for index in range(variant.stacked):
        drain = "CLR" if index == variant.stacked - 1 else f"VP{index}"
        well = "VDDH" if variant.body == "VDDH" else source
        parameters = " ".join(fields[6:])
        stack.append(sized(f"XMPD{index or ''} {drain} A {source} {well} {fields[5]} {parameters}",
                           variant.mpd_w, variant.mpd_l))
        source = drain

    text = text.replace(md2 + "\n", "", 1).replace(md1 + "\n", "\n".join(diodes) + "\n", 1)
    text = text.replace(mpd + "\n", "\n".join(stack) + "\n")
    text = text.replace(mnc, re.sub(r"\bw=\S+", f"w={variant.mnc_w:g}u", mnc))

    # the reservoir: the schematic's own MCR, resized, or none
    found = re.findall(r"(?m)^XMCR\s.*$", text)
    if len(found) > 1:
        raise S.StudyError(f"the netlist holds {len(found)} lines of MCR")
    if found:
        text = text.replace(found[0] + "\n", "")
    if variant.reservoir:
        w, l = variant.reservoir
        text = re.sub(r"(?m)^(XMNC\s.*)$", rf"\1\nXMCR VSS VLIM VSS VSS sg13_hv_nmos w={w:g}u l={l:g}u ng=1 m=1", text)
    return text


def edited(text, edit):
    """An extracted netlist with the CLRH port of the study decks and the edit applied."""
    header = re.findall(r"(?im)^\.subckt\s+avr_lsup_x1\s.*$", text)
    if len(header) != 1:
        raise S.StudyError(f"the netlist holds {len(header)} .subckt lines of avr_lsup_x1, not one")
    text = text.replace(header[0], header[0] + " CLRH")
    if edit.drop:
        found = re.findall(r"(?im)^X\S+\s+VSS\s+vlim\s+VSS\s+VSS\s+sg13_hv_nmos\s.*$", text)
        if len(found) != 1:
            raise S.StudyError(f"the netlist holds {len(found)} reservoir capacitors on vlim, not one")
        text = text.replace(found[0] + "\n", "")
    if edit.uncoupled:
        one, two = edit.uncoupled
        found = re.findall(rf"(?im)^C\S+\s+(?:{one}\s+{two}|{two}\s+{one})\s+\S+\s*$", text)
        if not found:
            raise S.StudyError(f"the netlist holds no capacitor between {one} and {two}")
        for line in found:
            text = text.replace(line + "\n", "")
    return text


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Hot:
    process: str
    variant: str

    @property
    def name(self):
        return f"{self.variant}_{self.process}"


def static_deck(point):
    """The static deck at 125 C and VDDH 3.6 V with its VDD sweep."""
    text = S.deck(STATIC, point)
    sweep = f".control\nset vdd_low = {VDD_LOW:g}\nset vdd_high = {VDD_HIGH:g}\nset vdd_step = {VDD_STEP:g}\n.endc\n"
    return text.replace(".include cell.spice\n", ".include cell.spice\n" + sweep, 1)


def static(variants, cell, folder, workers):
    """{(variant, process): values} of the static sweep."""
    jobs = {}
    for name in variants:
        for process in HOT_PROCESSES:
            point = S.Point(process, HOT_TEMP, HOT_VDDH, way=name)
            jobs[(name, process)] = (pathlib.Path(folder) / "static" / f"{name}_{process}", static_deck(point),
                                     cell(name))
    found = {}
    for key, text in S.run_all(jobs, workers).items():
        values = {}
        for line in S.parsed(key, text, STATIC_KEYS):
            values.update(line)
        found[key] = values
    return found


def loss(variants, cell, folder, workers):
    """{(variant, process, temp, vddh): values} of the loss deck of lsup_study."""
    jobs, keys = {}, {}
    for name in variants:
        for process in S.PROCESSES:
            for temp in LOSS_TEMPS:
                for vddh in LOSS_VDDH:
                    point = S.Point(process, temp, vddh, way=name)
                    params = {"vth": "0.3", "td": "0"}
                    jobs[point] = (pathlib.Path(folder) / "loss" / point.name, S.deck(S.LOSS, point, params=params),
                                   cell(name))
                    keys[point] = (name, process, temp, vddh)
    found = {}
    for point, text in S.run_all(jobs, workers).items():
        values = {}
        for line in S.parsed(point, text, S.LOSS_KEYS):
            values.update(line)
        found[keys[point]] = S.figures(point, values)
    return found


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def highest(static_rows):
    """(current in nA, process, state) of the greatest static current; fails on no rows."""
    if not static_rows:
        raise S.StudyError("no static run to take the greatest current from")
    return max((values[f"max_{state}"], process, state) for process, values in static_rows.items()
               for state in ("a0", "a1"))


def verdict(name, static_found, loss_found):
    """Both gates of one variant: the greatest static current and the longest clear time."""
    mine = {process: values for (variant, process), values in static_found.items() if variant == name}
    current, process, state = highest(mine)
    rows = [dict(values, point=key) for key, values in loss_found.items() if key[0] == name]
    worst = S.slowest(rows)
    held = all(row["holds"] for row in rows) and all(
        values["x_high"] >= 0.9 * HOT_VDDH and values["x_low"] <= 0.1 * HOT_VDDH for values in mine.values())
    return {"current": current, "where": (process, state), "worst": worst, "held": held,
            "meets": held and current <= STATIC_MAX_NA and S.clear_meets(worst["clear_ns"])}


def report(static_found, loss_found, variants, table=VARIANTS):
    header = ("variant", "about") + tuple(f"{p} A=1" for p in HOT_PROCESSES) + ("worst nA", "longest us", "at", "meets")
    lines = []
    for name in variants:
        v = verdict(name, static_found, loss_found)
        currents = tuple(f"{static_found[(name, p)]['max_a1']:.2f}" for p in HOT_PROCESSES)
        where = v["worst"]["point"]
        lines.append((name, table[name].about) + currents + (
            f"{v['current']:.2f}", S.clear_text(v["worst"]), f"{where[1]} {where[2]:g}C {where[3]:.1f}V",
            "yes" if v["meets"] else "no"))
    return S.table(header, lines)


def clear_table(loss_found, name):
    header = ("process", "temp", "VDDH", "clear us", "nA A=0", "nA A=1", "notes")
    lines = []
    for (variant, process, temp, vddh), values in loss_found.items():
        if variant == name:
            lines.append((process, f"{temp:g}", f"{vddh:.1f}", S.clear_text(values), f"{values['na_a0']:.3g}",
                          f"{values['na_a1']:.3g}", S.loss_notes(values)))
    return S.table(header, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Static current and VDD-loss clear of detector variants")
    parser.add_argument("variants", nargs="*", help=f"some of {', '.join(VARIANTS)}; all when none is given")
    parser.add_argument("--workers", type=int, default=S.WORKERS)
    parser.add_argument("--folder", type=pathlib.Path, default=BUILD)
    parser.add_argument("--extracted", type=pathlib.Path,
                        help="an extracted avr_lsup_x1 netlist, run with the edits of EDITS in place of the variants")
    args = parser.parse_args(argv)
    table = EDITS if args.extracted else VARIANTS
    variants = args.variants or list(table)
    if unknown := [name for name in variants if name not in table]:
        parser.error(f"no variant {', '.join(unknown)}; choose from {', '.join(table)}")
    if args.extracted:
        try:
            base = args.extracted.read_text()
        except OSError as error:
            raise S.StudyError(f"{args.extracted}: {error.strerror}") from None
        cell = lambda name: edited(base, EDITS[name])
    else:
        base = S.netlist(S.CELL.read_text(), way="detector", port=True)
        cell = lambda name: resized(base, VARIANTS[name])

    static_found = static(variants, cell, args.folder, args.workers)
    loss_found = loss(variants, cell, args.folder, args.workers)
    print(f"Static VDDH current at {HOT_TEMP} C, VDDH {HOT_VDDH} V, the greatest over VDD {VDD_LOW} V to "
          f"{VDD_HIGH} V (nA), and the longest clear time over every process, {', '.join(map(str, LOSS_TEMPS))} C "
          f"and VDDH {', '.join(map(str, LOSS_VDDH))} V")
    print(report(static_found, loss_found, variants, table))
    for name in variants:
        print()
        print(f"Loss of VDD, {name} ({table[name].about})")
        print(clear_table(loss_found, name))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except S.StudyError as error:
        print(f"lsup_detector: {error}", file=sys.stderr)
        sys.exit(1)
