"""Voltage ratings of the IP's 5 V and native devices, from the netlist that was simulated and its waveforms.

    python3 measure/stress.py RUN_DIR [--inst xdut] [--raw limit_waves.raw] [--step-us 20]
    python3 measure/stress.py --save-list OUT DECK NETLIST... [--inst xdut]

RUN_DIR is a sign-off run folder: it holds run.sp (the deck as simulated, which includes cells.spice from
the same folder) and the binary rawfile that the deck wrote with ngspice's `write` (all node voltages).
The script flattens the hierarchy under the instance --inst, lists every nfet_g5v0d10v5, pfet_g5v0d10v5
and nfet_05v0_nvt with the nets on its drain, gate, source and body, and takes from the waveforms:

    g5v0d10v5 devices: the largest |VGS|, |VGD| and |VBS|  (the kit's rating: 5.5 V each)
    nfet_05v0_nvt:     the largest |VDS|                   (the kit's rating: 5.5 V)

over two windows: from the start to --step-us (field-on to the settled clamp: stress_v) and the whole run
(stress_step_v), and per block (the first instance level under --inst: stress_<block>_v and
stress_<block>_step_v). It prints each figure as "name = number" and the worst device, terminal pair and
time of each window as text. Cells from an extracted layout (flat, nets such as x1_n) are read the same
way. With --save-list it writes instead the deck's `.save` lines (OUT, built by make into build/): every net of a
rated device under --inst, flattened from the deck (its $ROOT includes) and the cells' netlists, so that
the deck saves those nodes alone (saving all nodes made the limit run too slow). A cell simulated from
another netlist (an extracted layout) must be listed in NETLIST too, or the run fails on its missing nodes.
Anything that can't be read fails (exit 1): a missing file, a net of a rated device with no
waveform, a garbled rawfile, no rated device at all, or a window with no time point.
"""
import argparse
import os
import re
import sys

import numpy as np

RATED = {
    "nfet_g5v0d10v5": "g5",
    "pfet_g5v0d10v5": "g5",
    "nfet_05v0_nvt": "native",
}
PAIRS = {"g5": (("g", "s"), ("g", "d"), ("b", "s")), "native": (("d", "s"),)}
GROUND = {"0"}


class StressError(Exception):
    """The inputs can't serve the measurement."""


# ---- netlist ---------------------------------------------------------------------------------------------

def _logical_lines(text):
    """SPICE lines with continuations joined, comments and inline comments dropped, lower-cased."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for mark in (" $ ", " ;", "\t$ "):
            if mark in line:
                line = line[: line.index(mark)]
        if line.startswith("+"):
            if not out:
                raise StressError(f"a continuation line with nothing before it: {raw[:60]!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [ln.lower() for ln in out]


def read_netlist(path, seen=None):
    """Logical lines of a deck with the files it .include's from its own folder tree spliced in.

    Includes outside the deck's folder (the kit's model files) are not read: they define device models,
    not the IP's cells.
    """
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise StressError(f"{path}: can't read: {e}") from e
    base = os.path.dirname(path)
    lines = []
    for ln in _logical_lines(text):
        if ln.startswith(".include") or ln.startswith(".inc "):
            words = ln.split(None, 1)
            if len(words) < 2:
                raise StressError(f"{path}: .include with no file")
            inc = words[1].strip().strip("'\"")
            if not os.path.isabs(inc):
                inc = os.path.join(base, inc)
            inc = os.path.abspath(inc)
            if inc.startswith(base + os.sep):
                lines += read_netlist(inc, seen)
            continue
        lines.append(ln)
    return lines


def _positional(words):
    """Words before the first name=value parameter."""
    out = []
    for w in words:
        if "=" in w:
            break
        out.append(w)
    return out


def parse(lines):
    """Return (subckts, top): subckts maps name -> (ports, instance list); top is the top-level list.

    An instance is (name, nets, target), target being a subcircuit or model name. Only X and M lines are
    kept; R, C, V and other elements carry no rated device.
    """
    subckts = {}
    top = []
    stack = []
    for ln in lines:
        words = ln.split()
        head = words[0]
        if head == ".subckt":
            pos = _positional(words[1:])
            if not pos:
                raise StressError(f".subckt with no name: {ln[:60]!r}")
            stack.append((pos[0], pos[1:], []))
            continue
        if head == ".ends":
            if not stack:
                raise StressError(".ends with no .subckt")
            name, ports, body = stack.pop()
            if name in subckts:
                raise StressError(f"subcircuit {name} defined twice")
            subckts[name] = (ports, body)
            continue
        if head[0] not in "xm":
            continue
        pos = _positional(words)
        if len(pos) < 3:
            raise StressError(f"an instance with too few words: {ln[:60]!r}")
        inst = (pos[0], pos[1:-1], pos[-1])
        (stack[-1][2] if stack else top).append(inst)
    if stack:
        raise StressError(f"subcircuit {stack[-1][0]} has no .ends")
    return subckts, top


def _kind(target):
    name = target[len("sky130_fd_pr__"):] if target.startswith("sky130_fd_pr__") else target
    return RATED.get(name), name


def rated_devices(subckts, top, inst):
    """Flatten the hierarchy under the top-level instance inst.

    Returns a list of (path, kind, model, nets, block) where nets maps d, g, s, b to the node names that
    ngspice gives them (xdut.xrect.nw, or 0 for ground) and block is the first level under inst.
    """
    found = [i for i in top if i[0] == inst]
    if not found:
        raise StressError(f"no top-level instance {inst} in the deck")
    _, nets, target = found[0]
    devices = []

    def walk(path, target, actual, block, depth):
        if depth > 50:
            raise StressError(f"hierarchy deeper than 50 levels at {path}")
        if target not in subckts:
            raise StressError(f"{path}: subcircuit {target} is not in the netlist")
        ports, body = subckts[target]
        if len(ports) != len(actual):
            raise StressError(f"{path}: {len(actual)} nets for the {len(ports)} ports of {target}")
        m = dict(zip(ports, actual))

        def net(n):
            if n in m:
                return m[n]
            return n if n in GROUND else f"{path}.{n}"

        for name, nets_i, tgt in body:
            kind, model = _kind(tgt)
            here = f"{path}.{name}"
            if kind:
                if len(nets_i) != 4:
                    raise StressError(f"{here}: {model} with {len(nets_i)} terminals, not 4 (d g s b)")
                devices.append((here, kind, model, dict(zip("dgsb", (net(n) for n in nets_i))),
                                block or name))
            elif tgt.startswith("sky130_fd_pr__"):
                continue  # another kit device (thin oxide, resistor, capacitor): no 5 V rating to hold
            elif name[0] == "x":
                walk(here, tgt, [net(n) for n in nets_i], block or name, depth + 1)
    top_nets = [n if n in GROUND else n for n in nets]
    walk(inst, target, top_nets, None, 0)
    if not devices:
        raise StressError(f"no 5 V or native device under {inst}")
    return devices


# ---- waveforms -------------------------------------------------------------------------------------------

def read_raw(path):
    """Return {name: array} from an ngspice binary rawfile (real, one plot); names lower-case, v() dropped."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise StressError(f"{path}: can't read: {e}") from e
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise StressError(f"{path}: not an ngspice binary rawfile (no 'Binary:' line)")
    head = data[:mark].decode("ascii", "replace").splitlines()
    nvar = npts = None
    names = []
    in_vars = False
    for ln in head:
        if ln.startswith("Flags:") and "complex" in ln:
            raise StressError(f"{path}: complex data; a transient is needed")
        if ln.startswith("No. Variables:"):
            nvar = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Variables:"):
            in_vars = True
        elif in_vars:
            w = ln.split()
            if len(w) >= 2:
                names.append(w[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise StressError(f"{path}: header garbled ({nvar} variables declared, {len(names)} listed)")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * nvar * npts:
        raise StressError(f"{path}: {len(body)} bytes of data for {npts} points of {nvar} variables")
    arr = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    if not np.all(np.isfinite(arr)):
        raise StressError(f"{path}: NaN or infinity in the data")
    if names[0] != "time":
        raise StressError(f"{path}: the first variable is {names[0]}, not time")
    t = arr[:, 0]
    if npts < 2 or np.any(np.diff(t) <= 0):
        raise StressError(f"{path}: time does not increase")
    out = {}
    for i, n in enumerate(names):
        key = n[2:-1] if n.startswith("v(") and n.endswith(")") else n
        out[key] = arr[:, i]
    return out


# ---- figures ---------------------------------------------------------------------------------------------

def stress_table(devices, waves):
    """Per device: (path, kind, block, [(pair label, |V| waveform)]). A net with no waveform fails."""
    t = waves["time"]
    zero = np.zeros_like(t)

    def v(node):
        if node in GROUND:
            return zero
        if node not in waves:
            raise StressError(f"no waveform of node {node}")
        return waves[node]

    rows = []
    for path, kind, model, nets, block in devices:
        pairs = []
        for a, b in PAIRS[kind]:
            pairs.append((f"V{a.upper()}{b.upper()}", np.abs(v(nets[a]) - v(nets[b]))))
        rows.append((path, model, block, pairs))
    return rows


def worst(rows, t, t0, t1, block=None):
    """(value, path, model, pair, time) of the largest stress in t0 <= t <= t1 (of one block if given)."""
    sel = (t >= t0) & (t <= t1)
    if not np.any(sel):
        raise StressError(f"no time point in {t0 * 1e6:g}..{t1 * 1e6:g} us")
    best = None
    for path, model, blk, pairs in rows:
        if block is not None and blk != block:
            continue
        for label, w in pairs:
            ws = np.where(sel, w, -1.0)
            i = int(np.argmax(ws))
            if best is None or ws[i] > best[0]:
                best = (float(ws[i]), path, model, label, float(t[i]))
    if best is None:
        raise StressError(f"no rated device in block {block}")
    return best


def block_name(inst_name):
    """A figure-name part for a block instance: xrect -> rect, xlim -> limiter, xcore -> core."""
    name = inst_name[1:] if inst_name.startswith("x") else inst_name
    return {"lim": "limiter"}.get(name, re.sub(r"[^a-z0-9_]", "_", name))


def analyse(run_dir, inst="xdut", raw="limit_waves.raw", step_us=20.0):
    lines = read_netlist(os.path.join(run_dir, "run.sp"))
    subckts, top = parse(lines)
    devices = rated_devices(subckts, top, inst)
    waves = read_raw(os.path.join(run_dir, raw))
    rows = stress_table(devices, waves)
    t = waves["time"]
    t_step = step_us * 1e-6
    if t[-1] <= t_step:
        raise StressError(f"the run ends at {t[-1] * 1e6:g} us, before the step at {step_us:g} us")
    figs = {}
    texts = []
    for suffix, t1 in (("", t_step), ("_step", t[-1])):
        w = worst(rows, t, 0.0, t1)
        figs[f"stress{suffix}_v"] = w[0]
        texts.append(f"stress{suffix}: worst {w[1]} ({w[2]}) {w[3]} {w[0]:.3f} V at {w[4] * 1e6:.3f} us")
        for blk in sorted({r[2] for r in rows}):
            wb = worst(rows, t, 0.0, t1, blk)
            figs[f"stress_{block_name(blk)}{suffix}_v"] = wb[0]
            texts.append(f"stress{suffix} in {blk}: worst {wb[1]} ({wb[2]}) {wb[3]} {wb[0]:.3f} V "
                         f"at {wb[4] * 1e6:.3f} us")
    return figs, texts, len(devices)


def save_list(out, deck, netlists, inst="xdut", root=None):
    """Write `.save v(node)` lines for every net of a rated device under inst; return their count."""
    root = root or os.path.abspath(os.path.join(os.path.dirname(deck), ".."))
    lines = []
    for ln in read_netlist_text(deck, root):
        lines.append(ln)
    for n in netlists:
        lines += read_netlist(n)
    subckts, top = parse(lines)
    devices = rated_devices(subckts, top, inst)
    nodes = sorted({n for _, _, _, nets, _ in devices for n in nets.values() if n not in GROUND})
    with open(out, "w") as f:
        f.write(f"* generated by measure/stress.py --save-list (python3 measure/stress.py --save-list OUT\n"
                f"* {os.path.relpath(deck, root)} build/netlist/*.spice build/sar/sar_evt.spice, after make): the\n"
                f"* nets of the {len(devices)} rated devices under {inst}; not edited by hand\n")
        for n in nodes:
            f.write(f".save v({n})\n")
    return len(nodes)


def read_netlist_text(deck, root):
    """The deck's logical lines with its $ROOT includes (the project's levels above the cells) spliced in."""
    try:
        with open(deck) as f:
            text = f.read()
    except OSError as e:
        raise StressError(f"{deck}: can't read: {e}") from e
    out = []
    for ln in _logical_lines(text):
        if ln.startswith(".include") or ln.startswith(".inc "):
            inc = ln.split(None, 1)[1].strip().strip("'\"")
            if inc.startswith("$root/"):
                path = os.path.join(root, inc[len("$root/"):])
                if os.path.exists(path) and not path.endswith("_save.inc"):
                    out += read_netlist(path)
            continue
        out.append(ln)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--save-list":
        ap = argparse.ArgumentParser(description="write the deck's .save lines")
        ap.add_argument("--save-list", dest="out", required=True)
        ap.add_argument("deck")
        ap.add_argument("netlists", nargs="+")
        ap.add_argument("--inst", default="xdut")
        a = ap.parse_args(argv)
        try:
            n = save_list(a.out, a.deck, a.netlists, a.inst.lower())
        except (StressError, ValueError) as e:
            print(f"stress: FAILED: {e}")
            return 1
        print(f"stress: {n} nodes to save, in {a.out}")
        return 0
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir")
    ap.add_argument("--inst", default="xdut")
    ap.add_argument("--raw", default="limit_waves.raw")
    ap.add_argument("--step-us", type=float, default=20.0)
    a = ap.parse_args(argv)
    try:
        figs, texts, n = analyse(a.run_dir, a.inst.lower(), a.raw, a.step_us)
    except (StressError, ValueError) as e:
        print(f"stress: FAILED: {e}")
        return 1
    print(f"stress: {n} rated devices under {a.inst}")
    for line in texts:
        print(line.replace("=", ":"))
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
