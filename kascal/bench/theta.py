"""theta: the mismatch amplifier with C2 set to theta x C1 by a netlist edit (architecture 1.4)."""
import os
import re
import subprocess
import sys
from pathlib import Path

from kascal import figures
from kascal.cells import cap_cc8
from kascal.checks import cap_units
from kascal.checks.cap_units import Undecided, logical_lines

TOP = "mismatch_amp"
MODEL = "cap_cmim"
# C2's bottom plate and its extracted pieces (design review R1)
C2_NET = re.compile(r"c2b(__\w+)?")
# the binding sense rows; kascal.bench.resolve runs the stretch rows' thetas (design review R24)
SENSE = (("0995", 0.995), ("1005", 1.005))
C2_COUNT = cap_cc8.COUNTS[1]
C2_AREA_UM2 = cap_cc8.COUNTS[1] * cap_cc8.UNIT_UM ** 2
AREA_TOLERANCE = 0.01
# The kit's devices as the block's netlists call them; signoff's header defines them, the file not.
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim",
               "cap_rfcmim", "rppd", "rsil", "rhigh"}
GLOBAL_NETS = {"0", "gnd"}
# Node counts of the elements flattened out of a child subcircuit; an element whose nodes can't
# be told apart from its value (B sources, E/G with expressions, BJTs) is refused there.
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "s": 4, "m": 4,
         "j": 3, "f": 2, "h": 2, "w": 2}
# Letters an element line of the top cell may start with (it is copied as written).
TOP_LETTERS = set(NODES) | {"x", "b", "k", "q", "a", "n", "t", "o", "u", "y", "p", "z"}
FILE_CARDS = (".param", ".model", ".global", ".option", ".options", ".func", ".csparam")
ROOT = Path(__file__).resolve().parents[2]
RATIO_DECK = ROOT / "benches" / "ratio.sp"
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"unknown (model type|subckt)|could not find a valid modelname|no such variable|is not available|"
    r"singular matrix|gmin stepping failed|source stepping failed|can't find|cannot open",
    re.I | re.M)
RATIO_FIGURES = ["v_in_v"] + ["dv%d_v" % k for k in range(1, 11)] + ["dv10_per_vin"]


class ThetaError(RuntimeError):
    """What stops the bench; its text is the one line on stderr."""


# ---- reading the netlist -------------------------------------------------------------------------

class Element:
    """One element line. For an X line, nodes, model and params (name -> value text, in order);
    for any other line its nodes are found only where it is flattened out of a child."""

    def __init__(self, number, words, raw):
        self.number, self.words, self.raw = number, words, raw
        self.name = words[0]
        self.kind = self.name[0]
        self.nodes, self.model, self.params = None, None, {}
        if self.kind == "x":
            positional = [w for w in words[1:] if "=" not in w]
            if len(positional) < 2 or any("=" not in w for w in words[1 + len(positional):]):
                raise ThetaError("line %d: cannot parse the instance %r" % (number, raw))
            self.nodes, self.model = positional[:-1], positional[-1]
            for word in words[1 + len(positional):]:
                key, value = word.split("=", 1)
                if not key or not value:
                    raise ThetaError("line %d: cannot parse the parameter %r" % (number, word))
                self.params[key] = value

    def text(self):
        if self.kind != "x":
            return self.raw
        return " ".join([self.name] + self.nodes + [self.model] + ["%s=%s" % kv for kv in self.params.items()])


class Subckt:
    def __init__(self, number, words):
        if len(words) < 2:
            raise ThetaError("line %d: a .subckt with no name" % number)
        self.number, self.name = number, words[1]
        self.ports = [w for w in words[2:] if "=" not in w and w != "params:"]
        self.params = [w for w in words[2:] if "=" in w]
        self.body, self.cards = [], []


class Netlist:
    def __init__(self):
        self.subckts, self.cards, self.globals = {}, [], set()


def words_of(line):
    """The words of a SPICE line, lower case, `k = v` joined to `k=v`, braces and quotes kept whole."""
    line = re.sub(r"\s*=\s*", "=", line.strip().lower())
    words, depth, quoted, current = [], 0, False, ""
    for ch in line:
        if ch == "'":
            quoted = not quoted
        elif not quoted and ch in "{(":
            depth += 1
        elif not quoted and ch in "})":
            depth -= 1
        if ch.isspace() and depth == 0 and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += ch
    if depth != 0 or quoted:
        raise ThetaError("unbalanced braces or quotes in %r" % line)
    if current:
        words.append(current)
    return words


def parse(text):
    """The netlist's subcircuits and file-level cards. A line it cannot read, a subcircuit
    inside a subcircuit, a .ends that closes nothing, names another or is missing, and a
    device outside every subcircuit each raise ThetaError."""
    netlist, current = Netlist(), None
    try:
        lines = logical_lines(text)
    except Undecided as e:
        raise ThetaError(str(e)) from None
    for number, line in lines:
        try:
            words = words_of(line)
        except ThetaError as e:
            raise ThetaError("line %d: %s" % (number, e)) from None
        card = words[0]
        if card == ".end":
            break
        if card == ".subckt":
            if current is not None:
                raise ThetaError("line %d: .subckt %s inside .subckt %s (no .ends)" % (number, words[1:2], current.name))
            current = Subckt(number, words)
            current.lines = [line]
            if current.name in netlist.subckts:
                raise ThetaError("line %d: subcircuit %s defined twice" % (number, current.name))
        elif card == ".ends":
            if current is None:
                raise ThetaError("line %d: .ends with no .subckt" % number)
            if len(words) > 1 and words[1] != current.name:
                raise ThetaError("line %d: .ends %s closes .subckt %s" % (number, words[1], current.name))
            current.lines.append(line)
            netlist.subckts[current.name] = current
            current = None
        elif card.startswith("."):
            if current is None and card in FILE_CARDS:
                netlist.cards.append(line)
                if card == ".global":
                    netlist.globals.update(words[1:])
            elif current is not None and card in (".param", ".model", ".ic", ".nodeset", ".func"):
                current.cards.append((number, card, line))
                current.lines.append(line)
            else:
                raise ThetaError("line %d: cannot place %r" % (number, line))
        else:
            if not card[0].isalpha() or card[0] not in TOP_LETTERS or len(words) < 3:
                raise ThetaError("line %d: cannot parse %r" % (number, line))
            if current is None:
                raise ThetaError("line %d: a device outside every subcircuit: %r" % (number, line))
            current.body.append(Element(number, words, line))
            current.lines.append(line)
    if current is not None:
        raise ThetaError("line %d: .subckt %s has no .ends" % (current.number, current.name))
    if TOP not in netlist.subckts:
        raise ThetaError("no .subckt %s in the netlist" % TOP)
    return netlist


# ---- flattening -----------------------------------------------------------------------------------

def _child_element(element, path, net):
    """ELEMENT of the child at PATH (instance names, outermost first), its nets mapped by NET."""
    where = ".".join(path)
    name = "%s.%s.%s" % (element.kind, where, element.name)
    if element.kind == "x":
        child = Element(element.number, [name] + [net(n) for n in element.nodes] + [element.model]
                        + ["%s=%s" % kv for kv in element.params.items()], element.raw)
        return child
    count = NODES.get(element.kind)
    words = element.words
    if count is None or len(words) < count + 2:
        raise ThetaError("line %d: cannot flatten %r out of %s" % (element.number, element.raw, where))
    rest = words[1 + count:]
    if element.kind in "eg" and any(w.startswith(("value", "vol", "cur", "poly", "{", "'")) for w in rest[:1]):
        raise ThetaError("line %d: cannot flatten a controlled source by expression out of %s" % (element.number, where))
    if element.kind in "fhw":
        rest = ["%s.%s.%s" % (rest[0][0], where, rest[0])] + rest[1:]
    flat = [name] + [net(n) for n in words[1:1 + count]] + rest
    return Element(element.number, flat, " ".join(flat))


def flatten(netlist, top=TOP):
    """Every element of the top subcircuit, with each instance that touches C2's bottom plate
    replaced by its elements (names and nets prefixed by its instance path), down to the kit's
    devices: the top's own lines as written, an instance on no piece of C2 kept whole. An unknown
    subcircuit, a subcircuit with parameters or cards of its own where it is flattened, a port
    count that differs, or a loop raises ThetaError."""
    subckt = netlist.subckts[top]
    leaves = []

    def expand(sub, path, ports, stack):
        def net(n):
            if not path or n in GLOBAL_NETS or n in netlist.globals:
                return n
            return ports.get(n) or "%s.%s" % (".".join(path), n)

        if path and (sub.params or sub.cards):
            raise ThetaError("subcircuit %s has parameters or cards of its own: cannot flatten it" % sub.name)
        for element in sub.body:
            on_c2 = element.kind == "x" and any(C2_NET.fullmatch(net(n)) for n in element.nodes)
            if element.kind == "x" and element.model in netlist.subckts and on_c2:
                child = netlist.subckts[element.model]
                if child.name in stack:
                    raise ThetaError("line %d: subcircuit %s contains itself" % (element.number, child.name))
                if len(element.nodes) != len(child.ports):
                    raise ThetaError("line %d: %s has %d nodes where %s has %d ports"
                                     % (element.number, element.name, len(element.nodes), child.name, len(child.ports)))
                if element.params:
                    raise ThetaError("line %d: parameters on an instance of %s: cannot flatten it" % (element.number, child.name))
                mapping = dict(zip(child.ports, (net(n) for n in element.nodes)))
                expand(child, path + [element.name], mapping, stack + [child.name])
            elif element.kind == "x" and element.model not in KIT_DEVICES and element.model not in netlist.subckts:
                raise ThetaError("line %d: unknown subcircuit %s" % (element.number, element.model))
            else:
                leaves.append(_child_element(element, path, net) if path else element)

    expand(subckt, [], {}, [top])
    return leaves


def kept_subckts(netlist, leaves):
    """The subcircuits that the instances kept whole call, theirs in turn included, in file order."""
    wanted, todo = set(), [e.model for e in leaves if e.kind == "x" and e.model in netlist.subckts]
    while todo:
        name = todo.pop()
        if name in wanted:
            continue
        wanted.add(name)
        todo += [e.model for e in netlist.subckts[name].body if e.kind == "x" and e.model in netlist.subckts]
    return [sub for name, sub in netlist.subckts.items() if name in wanted and name != TOP]


def flat_text(netlist, leaves, note, extra=()):
    """`.subckt mismatch_amp` with C2's subcircuits flattened, as text, after the file's own cards
    and the subcircuits it still calls (as written); EXTRA lines go last."""
    top = netlist.subckts[TOP]
    lines = ["* %s" % note] + netlist.cards
    for sub in kept_subckts(netlist, leaves):
        lines += sub.lines
    lines.append(" ".join([".subckt", TOP] + top.ports + top.params))
    lines += [line for _, _, line in top.cards]
    lines += [element.text() for element in leaves]
    lines += list(extra)
    lines.append(".ends %s" % TOP)
    return "\n".join(lines) + "\n"


# ---- the units of C2 and their new widths ---------------------------------------------------------

def number(text):
    """A plain SPICE number with an optional scale and unit letters (12e-6, 12u, 12um)."""
    try:
        return cap_units.spice_number(text)
    except Undecided as e:
        raise ThetaError(str(e)) from None


def c2_units(leaves):
    """The cap_cmim instances with a terminal on C2's bottom plate (c2b or a piece c2b__*), as
    [(element, w_um, l_um)]. A unit with m other than 1 (design review R9) or no w or l raises
    ThetaError."""
    units = []
    for element in leaves:
        if element.kind != "x" or element.model != MODEL or not any(C2_NET.fullmatch(n) for n in element.nodes):
            continue
        m = number(element.params.get("m", "1"))
        if m != 1:
            raise ThetaError("C2 unit %s has m = %g: every unit must be its own m=1 instance (review R9)" % (element.name, m))
        if "w" not in element.params or "l" not in element.params:
            raise ThetaError("C2 unit %s has no w or no l" % element.name)
        units.append((element, number(element.params["w"]) * 1e6, number(element.params["l"]) * 1e6))
    return units


def check_units(units):
    """The count and the drawn area (um2) of C2, or ThetaError where either is off the schematic's."""
    if not units:
        raise ThetaError("no cap_cmim unit on C2's bottom plate (c2b, c2b__*)")
    if len(units) != C2_COUNT:
        raise ThetaError("%d units on C2's bottom plate where the schematic has %d" % (len(units), C2_COUNT))
    area = sum(w * l for _, w, l in units)
    if abs(area / C2_AREA_UM2 - 1) > AREA_TOLERANCE:
        raise ThetaError("C2's drawn area %.6g um2 is %.3g %% off the schematic's %.6g um2 (limit %g %%)"
                         % (area, 100 * (area / C2_AREA_UM2 - 1), C2_AREA_UM2, 100 * AREA_TOLERANCE))
    return len(units), area


def unit_f(w_um, l_um, carea, cjsw):
    """One cap_cmim by the kit's model (cmim_core: CJ per um2, CJSW per um of perimeter)."""
    return carea * w_um * l_um + cjsw * 2 * (w_um + l_um)


def solve_w(w_um, l_um, theta, carea, cjsw):
    """The w (um) that makes the unit's capacitance theta times its own, l kept."""
    w = (theta * unit_f(w_um, l_um, carea, cjsw) - 2 * cjsw * l_um) / (carea * l_um + 2 * cjsw)
    if not w > 0:
        raise ThetaError("no positive w gives theta = %g on a %g x %g um unit" % (theta, w_um, l_um))
    return w


def edit(leaves, theta, carea, cjsw):
    """LEAVES with every C2 unit's w solved for THETA by the kit's area and perimeter terms at the
    run's cap corner (design review R13), and the change of C2 (F) this makes; the wiring stays."""
    units = {id(e): (w, l) for e, w, l in c2_units(leaves)}
    out, dc2 = [], 0.0
    for element in leaves:
        if id(element) in units:
            w, l = units[id(element)]
            new = Element(element.number, list(element.words), element.raw)
            new.params = dict(element.params)
            w_new = solve_w(w, l, theta, carea, cjsw)
            new.params["w"] = "%.10g" % (w_new * 1e-6)
            dc2 += unit_f(w_new, l, carea, cjsw) - unit_f(w, l, carea, cjsw)
            element = new
        out.append(element)
    return out, dc2


# ---- the kit's terms ----------------------------------------------------------------------------

def _product(text):
    """A number or a product of numbers, as cornerCAP.lib writes its corners (0.9*1.5E-15)."""
    value = 1.0
    for factor in text.split("*"):
        value *= number(factor)
    return value


def kit_terms(cap, pdk_root):
    """(carea F/um2, cjsw F/um) of cap_cmim at cap corner CAP (typ, wcs, bcs), read from the kit."""
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    try:
        corners = (models / "cornerCAP.lib").read_text()
        devices = (models / "capacitors_mod.lib").read_text()
    except OSError as e:
        raise ThetaError("cannot read the kit's cap models: %s" % e) from None
    section = re.search(r"^\.lib\s+cap_%s\s*$(.*?)^\.endl" % re.escape(cap), corners, re.I | re.M | re.S)
    if not section:
        raise ThetaError("no section cap_%s in cornerCAP.lib" % cap)
    carea = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", section.group(1), re.I | re.M)
    core = re.search(r"^\.model\s+cmim_core\s+c\s*\(([^)]*)\)", devices, re.I | re.M)
    if not carea or not core:
        raise ThetaError("cap_carea of cap_%s or the model cmim_core not found in the kit" % cap)
    terms = dict(re.findall(r"(\w+)\s*=\s*(\S+)", core.group(1).lower()))
    if terms.get("cj") != "cap_carea" or "cjsw" not in terms:
        raise ThetaError("cmim_core is not CJ=cap_carea with a CJSW: %r" % core.group(1))
    return _product(carea.group(1)), number(terms["cjsw"])


# ---- the decks and their run --------------------------------------------------------------------

def ratio_body():
    """benches/ratio.sp without its title line."""
    return read_text(RATIO_DECK, "ratio deck").split("\n", 1)[1]


def deck(title, header, flat):
    return "* %s\n%s\n%s\n%s" % (title, header.rstrip("\n"), flat, ratio_body())


def run_decks(decks, folder, env=None):
    """Run DECKS [(tag, text)] in one ngspice process in FOLDER (environment ENV, default this
    one: signoff's SPICE_USERINIT_DIR loads the kit's OSDI models); {tag: that deck's log}. A
    non-zero exit, an error line or a deck whose log is missing raises ThetaError."""
    folder = Path(folder)
    control = []
    for tag, text in decks:
        (folder / ("deck_%s.sp" % tag)).write_text(text)
        control += ['echo "theta_deck_begin %s"' % tag, "source deck_%s.sp" % tag, "remcirc",
                    'echo "theta_deck_end %s"' % tag]
    main = "* theta: %d decks in one ngspice process\n.control\n%s\n.endc\n.end\n" % (len(decks), "\n".join(control))
    (folder / "theta_main.sp").write_text(main)
    try:
        done = subprocess.run(["ngspice", "-b", "theta_main.sp"], cwd=folder, capture_output=True, text=True, env=env)
    except OSError as e:
        raise ThetaError("cannot run ngspice: %s" % e) from None
    log = done.stdout + done.stderr
    (folder / "theta_main.log").write_text(log)
    bad = NGSPICE_ERROR.search(log)
    if done.returncode != 0 or bad:
        raise ThetaError("ngspice failed (see theta_main.log): %s" % (bad.group(0).strip() if bad else "exit %d" % done.returncode))
    return split_log(done.stdout, [tag for tag, _ in decks])


def split_log(log, tags):
    """{tag: the lines between that deck's markers}; a deck whose markers are missing or repeated
    raises ThetaError."""
    logs = {}
    for tag in tags:
        begins = re.findall(r"^theta_deck_begin %s$" % re.escape(tag), log, re.M)
        parts = re.findall(r"^theta_deck_begin %s\n(.*?)^theta_deck_end %s$" % (re.escape(tag), re.escape(tag)), log, re.M | re.S)
        if len(begins) != 1 or len(parts) != 1:
            raise ThetaError("the log of deck %s is missing or printed more than once" % tag)
        logs[tag] = parts[0]
    return logs


def read_ratio(log):
    """dV_10 / V_IN (V/V) and dV_1 .. dV_10 (V) of one ratio run; ThetaError on a missing,
    repeated or unreadable figure."""
    try:
        got = figures.read(log, RATIO_FIGURES)
    except ValueError as e:
        raise ThetaError(str(e)) from None
    return got["dv10_per_vin"], [got["dv%d_v" % k] for k in range(1, 11)]


# ---- the bench ----------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CAP"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise ThetaError("not set: %s (signoff sets them for a command bench)" % ", ".join(missing))
    return {n: os.environ[n] for n in names}


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as e:
        raise ThetaError("cannot read the %s: %s" % (what, e)) from None


def bench(thetas):
    env = environment()
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    netlist = parse(read_text(env["SIGNOFF_NETLIST"], "netlist"))
    header = read_text(env["SIGNOFF_HEADER"], "header")
    leaves = flatten(netlist)
    units = c2_units(leaves)
    count, area = check_units(units)
    carea, cjsw = kit_terms(env["SIGNOFF_CAP"], pdk_root)
    c2 = sum(unit_f(w, l, carea, cjsw) for _, w, l in units)
    print("c2_units = %d" % count)
    print("c2_area_um2 = %.6g" % area)
    print("c2_ff = %.6g" % (c2 * 1e15))
    decks = []
    for tag, theta in thetas:
        edited, dc2 = edit(leaves, theta, carea, cjsw)
        print("dc2_ff_%s = %.6g" % (tag, dc2 * 1e15))
        note = "mismatch_amp flattened, C2 scaled to theta = %g by kascal.bench.theta" % theta
        title = "theta = %g: benches/ratio.sp on mismatch_amp with C2 edited" % theta
        decks.append((tag, deck(title, header, flat_text(netlist, edited, note))))
    logs = run_decks(decks, env["SIGNOFF_DIR"])
    for tag, _ in thetas:
        per_vin, dv = read_ratio(logs[tag])
        print("dv10_%s = %.6g" % (tag, per_vin))
        for k, value in enumerate(dv, 1):
            print("dv_%s_k%d_v = %.6g" % (tag, k, value))


def main(thetas=SENSE, name="theta"):
    """Run the bench. A figure it cannot make is never printed: a refused netlist or an ngspice
    error returns 1, with one line on stderr."""
    try:
        bench(thetas)
    except ThetaError as e:
        print("%s: %s" % (name, e), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
