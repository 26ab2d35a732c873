"""SPICE parsing and the mapping of every leaf-cell device terminal to its ngspice node name.

Lines are read as ngspice reads them: case-insensitive except file names, `+` continues a card,
`;`, ` $` and ` //` start in-line comments, `.control` .. `.endc` is skipped. The bench places the
top as `xdut` and ties each of its ports to a node of the same name (the grounds too, since the
chip sits in its package; a caller may still map some ports to ground). Inside a
leaf cell an X instance of a subcircuit that is neither defined nor a kit device is an error, and
so is a leaf cell that is never instantiated.
"""

import os
import re

from . import PiaroError

#: The four leaf cells whose devices the stress scan covers (DR6).
LEAF_CELLS = ("pa_driver", "pa_power", "pa_bias", "pa_cgdiv")

#: Kit device subcircuits of IHP SG13G2 and their terminals, in the order of
#: their `.subckt` lines in libs.tech/ngspice/models (names lower-cased).
KIT_DEVICES = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bn"),
    "rsil": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "rparasitic": ("1", "2"),
    "ptap1": ("1", "2"),
    "ntap1": ("1", "2"),
    "cap_cmim": ("plus", "minus"),
    "cap_rfcmim": ("plus", "minus", "bn"),
    "cparasitic": ("plus", "minus"),
    "sg13_hv_svaricap": ("g1", "w", "g2", "bn"),
    "dantenna": ("1", "2"),
    "dpantenna": ("1", "2"),
    "npn13g2": ("c", "b", "e", "bn"),
    "npn13g2l": ("c", "b", "e", "bn"),
    "npn13g2v": ("c", "b", "e", "bn"),
    "npn13g2_5t": ("c", "b", "e", "bn", "t"),
    "npn13g2l_5t": ("c", "b", "e", "bn", "t"),
    "npn13g2v_5t": ("c", "b", "e", "bn", "t"),
    "pnpmpa": ("c", "b", "e"),
}

#: Primitive SPICE elements counted as devices inside a leaf cell.
PRIMITIVES = {"r": ("p", "n"), "c": ("p", "n"), "l": ("p", "n"), "d": ("a", "k"),
              "m": ("d", "g", "s", "b")}

GROUND_NAMES = ("0", "gnd")


class Element:
    """One instance card inside a subcircuit."""

    def __init__(self, name, kind, nodes, target, where):
        self.name = name          # lower-cased instance name, e.g. 'xm3[1]'
        self.kind = kind          # 'x' or a primitive letter
        self.nodes = nodes        # local net names
        self.target = target      # subcircuit / model name (lower case)
        self.where = where        # 'file:line'


class Subckt:
    def __init__(self, name, ports, where):
        self.name = name
        self.ports = ports
        self.elements = []
        self.where = where


class Netlist:
    def __init__(self):
        self.subckts = {}
        self.globals = set()
        self.files = []           # real paths read, in order


class Device:
    """A device instance of a leaf cell with its terminals mapped to nodes."""

    def __init__(self, path, model, terminals, nodes, cell, where):
        self.path = path              # hierarchical instance, e.g. 'xdut.xps.xm3_1'
        self.model = model            # e.g. 'sg13_lv_nmos'
        self.terminals = terminals    # terminal names, e.g. ('d','g','s','b')
        self.nodes = nodes            # ngspice node names, '0' for ground
        self.cell = cell              # leaf cell it belongs to
        self.where = where

    def __repr__(self):
        t = " ".join(f"{a}={n}" for a, n in zip(self.terminals, self.nodes))
        return f"Device({self.path} {self.model} {t})"


# --------------------------------------------------------------------------
# reading


def _strip_comment(line):
    """Remove an in-line comment (`;`, whitespace+`$`, whitespace+`//`)."""
    cut = len(line)
    i = line.find(";")
    if i >= 0:
        cut = min(cut, i)
    for m in re.finditer(r"\s(\$|//)", line):
        cut = min(cut, m.start())
        break
    return line[:cut]


def tokenize(card):
    """Split a card into tokens; `k = v` becomes `k=v`; `{...}` and quoted
    strings stay one token."""
    card = re.sub(r"\s*=\s*", "=", card.strip())
    tokens, cur, depth, quote = [], "", 0, None
    for ch in card:
        if quote:
            cur += ch
            if ch == quote:
                quote = None
            continue
        if ch in "'\"":
            quote = ch
            cur += ch
            continue
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth = max(0, depth - 1)
        if ch.isspace() and depth == 0:
            if cur:
                tokens.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        tokens.append(cur)
    return tokens


def _cards(path):
    """Logical cards of one file: (line number, text) with `+` continuations
    joined and comment lines dropped."""
    with open(path, "r", encoding="utf-8", errors="replace") as fh:
        raw = fh.read().splitlines()
    cards = []
    for lineno, line in enumerate(raw, 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = _strip_comment(s).strip()
        if not s:
            continue
        if s.startswith("+"):
            if not cards:
                raise PiaroError(f"{path}:{lineno}: continuation line with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + s[1:])
        else:
            cards.append((lineno, s))
    return cards


def _is_param(tok):
    return "=" in tok or tok == "params:"


def parse_files(paths, netlist=None):
    """Parse SPICE files (and what they include) into a Netlist."""
    nl = netlist if netlist is not None else Netlist()
    for p in paths:
        _parse_file(p, nl, [], None)
    return nl


def _parse_file(path, nl, stack, including):
    real = os.path.realpath(path)
    if not os.path.isfile(path):
        if including:
            raise PiaroError(f"{including}: included file not found: {path}")
        raise PiaroError(f"{path}: netlist file not found")
    if real in nl.files:
        return
    nl.files.append(real)
    in_control = False
    for lineno, card in _cards(path):
        where = f"{path}:{lineno}"
        low = card.lower()
        tok = tokenize(low)
        if not tok:
            continue
        head = tok[0]
        if in_control:
            if head == ".endc":
                in_control = False
            continue
        if head == ".control":
            in_control = True
            continue
        if head.startswith("."):
            if head == ".subckt":
                if len(tok) < 2:
                    raise PiaroError(f"{where}: .subckt without a name")
                name = tok[1]
                ports = []
                for t in tok[2:]:
                    if _is_param(t):
                        break
                    ports.append(t)
                dup = sorted({q for q in ports if ports.count(q) > 1})
                if dup:
                    raise PiaroError(f"{where}: .subckt {name} lists port {dup[0]} twice")
                if name in nl.subckts:
                    raise PiaroError(f"{where}: subcircuit {name} defined twice "
                                     f"(first at {nl.subckts[name].where})")
                sub = Subckt(name, ports, where)
                nl.subckts[name] = sub
                stack.append(sub)
            elif head == ".ends":
                if not stack:
                    raise PiaroError(f"{where}: .ends without .subckt")
                stack.pop()
            elif head in (".include", ".inc"):
                orig = tokenize(card)  # file names keep their case
                if len(orig) < 2:
                    raise PiaroError(f"{where}: .include without a file")
                fname = os.path.expandvars(orig[1].strip("'\""))
                if not os.path.isabs(fname):
                    fname = os.path.join(os.path.dirname(path), fname)
                _parse_file(fname, nl, stack, where)
            elif head == ".global":
                nl.globals.update(t for t in tok[1:])
            elif head == ".end":
                break
            # every other dot card (.param, .lib, .model, .option, ...) carries
            # no instance and is not needed for the node mapping
            continue
        if not stack:
            continue  # an element outside any subcircuit is not part of the top
        sub = stack[-1]
        letter = head[0]
        if letter == "x":
            plain = []
            for t in tok[1:]:
                if _is_param(t):
                    break
                plain.append(t)
            if len(plain) < 2:
                raise PiaroError(f"{where}: unparsed instance card: {card!r}")
            sub.elements.append(Element(head, "x", plain[:-1], plain[-1], where))
        elif letter in PRIMITIVES:
            n = len(PRIMITIVES[letter])
            if len(tok) < n + 1:
                raise PiaroError(f"{where}: unparsed {letter.upper()} card: {card!r}")
            model = letter
            if letter in ("m", "d") and len(tok) > n + 1 and not _is_param(tok[n + 1]):
                model = tok[n + 1]
            sub.elements.append(Element(head, letter, tok[1:n + 1], model, where))
        # sources and controlled sources are no devices of the scan
    if including is None and stack:
        raise PiaroError(f"{path}: .subckt {stack[-1].name} has no .ends")


def load_design(root, top="spice/piaro.spice", cells=LEAF_CELLS, cell_dir="spice/cells"):
    """Parse the top level and the cell netlists of a project checkout."""
    top_path = top if os.path.isabs(top) else os.path.join(root, top)
    nl = Netlist()
    parse_files([top_path], nl)
    for cell in cells:
        path = os.path.join(root, cell_dir, f"{cell}.spice")
        if os.path.isfile(path):
            if os.path.realpath(path) in nl.files:
                continue
            parse_files([path], nl)
        elif cell not in nl.subckts:
            raise PiaroError(f"{path}: cell netlist not found (and {cell} is not "
                             f"defined by {top_path})")
    return nl


# --------------------------------------------------------------------------
# flattening


def flatten(nl, top="piaro", inst="xdut", ground_ports=("vss",), port_nodes=None,
            cells=LEAF_CELLS):
    """Map every device of the leaf cells under instance `inst` of `top` to
    ngspice node names. Returns a list of Device in netlist order."""
    top = top.lower()
    inst = inst.lower()
    if top not in nl.subckts:
        raise PiaroError(f"top subcircuit {top} not found in {', '.join(nl.files)}")
    sub = nl.subckts[top]
    port_nodes = {k.lower(): v.lower() for k, v in (port_nodes or {}).items()}
    net_map = {}
    for p in sub.ports:
        if p in ground_ports:
            net_map[p] = "0"
        else:
            node = port_nodes.get(p, p)
            net_map[p] = "0" if node in GROUND_NAMES else node
    devices, seen_cells = [], set()
    _walk(nl, sub, inst, net_map, None, [top], devices, seen_cells, set(cells))
    missing = [c for c in cells if c not in seen_cells]
    if missing:
        raise PiaroError(f"leaf cell(s) {', '.join(missing)} not instantiated under "
                         f"{top} ({sub.where})")
    return devices


def _walk(nl, sub, prefix, net_map, cell, stack, devices, seen_cells, cells):
    def node(net):
        if net in GROUND_NAMES:
            return "0"
        if net in net_map:
            return net_map[net]
        if net in nl.globals:
            return net
        return f"{prefix}.{net}"

    for el in sub.elements:
        path = f"{prefix}.{el.name}"
        if el.kind == "x":
            tgt = el.target
            if tgt in nl.subckts:
                child = nl.subckts[tgt]
                if len(el.nodes) != len(child.ports):
                    raise PiaroError(
                        f"{el.where}: {el.name} connects {len(el.nodes)} nodes, "
                        f"subcircuit {tgt} has {len(child.ports)} ports ({child.where})")
                if tgt in stack:
                    raise PiaroError(f"{el.where}: subcircuit {tgt} instantiates itself")
                cmap = {p: node(n) for p, n in zip(child.ports, el.nodes)}
                ccell = cell
                if tgt in cells:
                    seen_cells.add(tgt)
                    ccell = ccell or tgt
                _walk(nl, child, path, cmap, ccell, stack + [tgt], devices,
                      seen_cells, cells)
            elif tgt in KIT_DEVICES:
                if cell is None:
                    continue
                terms = KIT_DEVICES[tgt]
                if len(el.nodes) != len(terms):
                    raise PiaroError(
                        f"{el.where}: {el.name} connects {len(el.nodes)} nodes, "
                        f"kit device {tgt} has {len(terms)} ({' '.join(terms)})")
                devices.append(Device(path, tgt, terms, [node(n) for n in el.nodes],
                                      cell, el.where))
            elif cell is not None:
                raise PiaroError(
                    f"{el.where}: {el.name} instantiates '{tgt}', which is neither a "
                    f"subcircuit defined in the netlists read nor a kit device")
        elif cell is not None:
            terms = PRIMITIVES[el.kind]
            devices.append(Device(path, el.target, terms, [node(n) for n in el.nodes],
                                  cell, el.where))


def design_devices(root, top="spice/piaro.spice", inst="xdut", ground_ports=()):
    """Parse a checkout and return its mapped leaf-cell devices. The benches place the chip in its
    package, so by default every port of the top, its grounds too, is a bench node of its name."""
    nl = load_design(root, top)
    devices = flatten(nl, "piaro", inst, ground_ports=ground_ports)
    if not devices:
        raise PiaroError(f"no device instance found in the leaf cells {', '.join(LEAF_CELLS)}")
    return devices


def stress_nodes(devices):
    """Non-ground nodes of all device terminals, in order of first use."""
    out, seen = [], set()
    for d in devices:
        for n in d.nodes:
            if n != "0" and n not in seen:
                seen.add(n)
                out.append(n)
    return out
