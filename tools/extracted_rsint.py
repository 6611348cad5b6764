"""A cell's extracted netlist with rs_int = 600 on each p+/n-well diode, for sign-off's `extracted` key.

    python3 tools/extracted_rsint.py [-D NAME=VALUE] [--cmin F] CONFIG CELL OUT   runs `signoff extract [-D ...]
                                                                     CONFIG CELL`, then writes OUT
    python3 tools/extracted_rsint.py [--cmin F] --from IN OUT          only the copy, from an extracted netlist IN

--cmin F (farads, default 0: none) leaves out each wiring capacitor smaller than F, as an extraction's
capacitance threshold does (Magic's ext2spice cthresh): at 0.2 fF, 177 of demod_core's 421 capacitors and
1.1 % of its wiring capacitance, and ngspice then ran the chain's whole circuit 30 % faster (12 us at tt,
27 against 39 s of CPU side by side, 2026-12-24 04:05; docs/design-notes.md). The copy's header gives the
count and the share left out; a threshold that would leave out more than 5 % of the capacitance fails.

-D sets an entry of the configuration's [vars] for the extraction: the configuration's `extracted` key names
this very copy through such an entry, which the Makefile empties (-D rsint_copy=) so that signoff extracts
Magic's own netlist rather than look for the copy.

Why: the kit's sky130_fd_pr__diode_pd2nw_11v0 (libs.tech/combined) sets its series resistance rs = rs_int =
600e-12, an ohm m2 figure, while xschem and Magic give the instance's area in um2; ngspice divides rs by
that area, so a 25 um2 diode gets 2.4e-11 ohm and the transient's time step collapses (docs/design-notes.md,
"Envelope diode rated (R4-1)"). rs_int = 600 (ohm um2) over the same area gives 24 ohm, the model's evident
intent. Magic's netlist carries no rs_int, so this copy adds it to each such instance and changes nothing
else; the schematic's DENV carries the same value, and sign-off matches this copy against the schematic.

The copy's first lines say that it is generated and by what. Anything that can't be read fails (exit 1): a
netlist with no .subckt or .ends, no pd2nw_11v0 instance, an instance with fewer than two nodes, without an
area, with an area that is not in um2 (under 0.2 or over 1e5), or one that already carries rs_int; and a failed
`signoff extract` (a layout that does not match its schematic), after which neither build/extracted/CELL.spice
nor OUT is left from an earlier run.
"""
import argparse
import os
import re
import subprocess
import sys

MODEL = "sky130_fd_pr__diode_pd2nw_11v0"
RS_INT = "600"
AREA_UM2 = (0.2, 1e5)  # the generator's least diode (0.45 x 0.45 um) up to a 316 um square


class RsIntError(Exception):
    """The netlist can't be read as an extracted cell with p+/n-well diodes."""


def _logical(lines):
    """Group physical lines into logical ones (a line and its '+' continuations), keeping the text."""
    groups = []
    for ln in lines:
        if ln.startswith("+") and groups:
            groups[-1].append(ln)
        elif ln.startswith("+"):
            raise RsIntError("a continuation line with nothing before it")
        else:
            groups.append([ln])
    return groups


def add_rs_int(text, source="the extracted netlist"):
    """Return (text with rs_int added to each pd2nw_11v0 instance, number of instances changed)."""
    lines = text.splitlines()
    low = [ln.strip().lower() for ln in lines]
    if not any(ln.startswith(".subckt ") for ln in low) or ".ends" not in [ln.split()[0] for ln in low if ln]:
        raise RsIntError(f"{source}: no .subckt ... .ends")
    out = []
    count = 0
    for group in _logical(lines):
        joined = " ".join(g.lstrip("+").strip() for g in group)
        words = joined.split()
        if not words or not words[0][:1].lower() == "x" or MODEL not in [w.lower() for w in words]:
            out.extend(group)
            continue
        at = [w.lower() for w in words].index(MODEL)
        if at < 3:
            raise RsIntError(f"{source}: {words[0]} has fewer than two nodes")
        params = dict(w.lower().split("=", 1) for w in words[at + 1:] if "=" in w)
        if "rs_int" in params:
            raise RsIntError(f"{source}: {words[0]} already carries rs_int")
        if "area" not in params:
            raise RsIntError(f"{source}: {words[0]} has no area")
        try:
            area = float(params["area"])
        except ValueError:
            raise RsIntError(f"{source}: {words[0]} has an area that is not a number: {params['area']}")
        if not AREA_UM2[0] <= area <= AREA_UM2[1]:
            raise RsIntError(f"{source}: {words[0]} area = {params['area']} is not in um2")
        group = list(group)
        group[-1] = group[-1].rstrip() + f" rs_int={RS_INT}"
        out.extend(group)
        count += 1
    if count == 0:
        raise RsIntError(f"{source}: no {MODEL} instance")
    return "\n".join(out) + "\n", count


CAP_LINE = re.compile(r"^[cC]\S*\s+\S+\s+\S+\s+([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)\s*$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
MAX_DROPPED = 0.05


def drop_small_caps(text, cmin, source="the extracted netlist"):
    """Return (text without the two-terminal capacitors under cmin farads, number dropped, share of the
    capacitance dropped). A capacitor line that can't be read, or a drop of over 5 %, fails."""
    out, total, dropped, n = [], 0.0, 0.0, 0
    for ln in text.splitlines():
        if ln[:1] in "cC":
            m = CAP_LINE.match(ln.strip())
            unit = m.group(2).lower()[:1] if m else None
            if not m or unit not in SCALE:
                raise RsIntError(f"{source}: a capacitor line that can't be read: {ln[:60]!r}")
            c = float(m.group(1)) * SCALE[unit]
            total += c
            if c < cmin:
                dropped += c
                n += 1
                continue
        out.append(ln)
    if total <= 0:
        raise RsIntError(f"{source}: no wiring capacitance to keep")
    share = dropped / total
    if share > MAX_DROPPED:
        raise RsIntError(f"{source}: capacitors under {cmin:g} F hold {100 * share:.1f} % of the capacitance "
                         f"(at most {100 * MAX_DROPPED:g} % may be left out)")
    return "\n".join(out) + "\n", n, share


def header(source, how, cmin=0.0, dropped=0, share=0.0):
    h = (f"* GENERATED by tools/extracted_rsint.py from {source} ({how}): each {MODEL}\n"
         f"* instance with rs_int={RS_INT} added (ohm um2 over its area in um2); not edited by hand\n")
    if cmin > 0:
        h += (f"* capacitance threshold {cmin:g} F: {dropped} wiring capacitors under it left out, "
              f"{100 * share:.2f} % of the capacitance\n")
    return h


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("args", nargs="+", help="CONFIG CELL OUT, or OUT with --from")
    ap.add_argument("--from", dest="src", help="an extracted netlist to copy (no extraction run)")
    ap.add_argument("-D", dest="defs", action="append", default=[], metavar="NAME=VALUE",
                    help="an entry of [vars] for signoff extract")
    ap.add_argument("--cmin", type=float, default=0.0, help="leave out wiring capacitors under this (F)")
    a = ap.parse_args(argv)
    try:
        if a.src:
            if len(a.args) != 1:
                raise RsIntError("with --from, give OUT alone")
            src, out, how = a.src, a.args[0], "copied"
        else:
            if len(a.args) != 3:
                raise RsIntError("give CONFIG CELL OUT")
            config, cell, out = a.args
            src = f"build/extracted/{cell}.spice"
            # neither an old extraction nor an old copy may stand in for this one
            for stale in (src, out):
                if os.path.exists(stale):
                    os.remove(stale)
            cmd = ["signoff", "extract"] + [f"-D{d}" for d in a.defs] + [config, cell]
            r = subprocess.run(cmd, capture_output=True, text=True)
            if r.returncode != 0:
                sys.stderr.write(r.stdout + r.stderr)
                raise RsIntError(f"`{' '.join(cmd)}` failed (exit {r.returncode})")
            how = f"`{' '.join(cmd)}`"
        try:
            with open(src) as f:
                text = f.read()
        except OSError as e:
            raise RsIntError(f"can't read {src}: {e}")
        body, n = add_rs_int(text, src)
        dropped, share = 0, 0.0
        if a.cmin < 0:
            raise RsIntError("--cmin must not be negative")
        if a.cmin > 0:
            body, dropped, share = drop_small_caps(body, a.cmin, src)
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        tmp = out + ".tmp"
        with open(tmp, "w") as f:
            f.write(header(src, how, a.cmin, dropped, share) + body)
        os.replace(tmp, out)
        print(f"wrote {out}: rs_int={RS_INT} on {n} {MODEL} instance(s); {dropped} capacitors under "
              f"{a.cmin:g} F left out ({100 * share:.2f} % of the capacitance)")
        return 0
    except RsIntError as e:
        print(f"extracted_rsint: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
