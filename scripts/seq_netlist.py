"""The routed sequencer as the kit's standard cells, for ngspice: writes spice/seq.sp.

    python3 scripts/seq_netlist.py RESULTS [--rtl rtl/seq.sv] [--kit DIR] [-o spice/seq.sp]

RESULTS is the folder of the stock flow's final results (scripts/seq_flow.sh leaves it in
build/seq_flow/orfs/results/sky130hd/seq/base). Read from it:
  6_final.v     the routed netlist: one module, scalar or vector wires, kit cell instances with
                named connections, plain `assign a = b;`. The flow leaves out the cells that
                have no logic (fill, tap, decap), so those come from
  6_final.def   its COMPONENTS: every placed instance. Each instance of 6_final.v must be there
                with the same cell; each other one must be a cell whose pins are all supplies.
  6_final.spef  optional: the extracted wires. Each net's total capacitance (*D_NET; wire only,
                with its coupling capacitance, as the flow writes it with no pin capacitance)
                becomes one capacitor from the net to vgnd. Without it the file says so.
--rtl gives the port order: the module header of the RTL (ANSI style), whose ports must be the
netlist's. --kit is the kit's library folder (default
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd): each cell's port order is taken from the .subckt
line in its spice/*.spice, and each pin's direction from its lef/*.lef, so that an unconnected
input is refused (an unconnected output gets a node of its own, nc_INSTANCE_PIN).

The output is one .subckt named after the module, with the RTL's ports, then vpwr and vgnd:
VPWR and VPB of every cell on vpwr, VGND and VNB on vgnd. Its first lines say that it is
generated, by which command, and from which files (with their SHA-256), and that it must not
be edited by hand. It is written to a temporary file first, so a failed run leaves the old
output as it was.

Any missing file, unparsable line, unknown cell, pin or net, or disagreement between the files
ends the command with exit code 2 and one line on stderr, and writes nothing.
"""

import argparse
import hashlib
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}


class Bad(Exception):
    """Input that can't be used: the message is the one line printed."""


def where(path, line):
    return f"{path}:{line}" if line else str(path)


def read(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise Bad(f"missing {what} {path} ({error.strerror})") from None


# The kit: port order from its SPICE, pin directions from its LEF.

def kit_ports(folder):
    files = sorted(Path(folder).glob("spice/*.spice"))
    if not files:
        raise Bad(f"no kit SPICE in {folder}/spice")
    ports = {}
    for path in files:
        text = read(path, "kit SPICE").replace("\n+", " ")
        for number, line in enumerate(text.split("\n"), 1):
            if re.match(r"\s*\.subckt\b", line, re.I):
                words = line.split()
                if len(words) < 2:
                    raise Bad(f"{where(path, number)}: .subckt with no name")
                ports[words[1]] = [w for w in words[2:] if "=" not in w]
    return ports


def kit_directions(folder):
    files = sorted(Path(folder).glob("lef/*.lef"))
    if not files:
        raise Bad(f"no kit LEF in {folder}/lef")
    found = {}
    for path in files:
        macro = pin = None
        for line in read(path, "kit LEF").split("\n"):
            words = line.split()
            if words[:1] == ["MACRO"] and len(words) > 1:
                macro, pin = words[1], None
                found.setdefault(macro, {})
            elif words[:1] == ["PIN"] and len(words) > 1 and macro:
                pin = words[1]
            elif words[:1] == ["DIRECTION"] and len(words) > 1 and macro and pin:
                found[macro][pin] = words[1].rstrip(";").upper()
            elif words[:1] == ["END"] and len(words) > 1 and words[1] in (pin, macro):
                pin = None if words[1] == pin else pin
                macro = None if words[1] == macro else macro
    return found


# The routed Verilog netlist.

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<punct>[()\[\]:;,.=])
  | (?P<other>.)
""", re.S | re.X)


@dataclass
class Netlist:
    module: str
    ports: list                                      # in the module header's order
    direction: dict                                  # port -> input/output/inout
    nets: list = field(default_factory=list)         # every declared net and bit, in order
    instances: list = field(default_factory=list)    # (name, cell, {pin: net}, line)
    aliases: list = field(default_factory=list)      # (left, right, line) from assign


def tokens(text, path):
    line = 1
    for match in TOKEN.finditer(text):
        kind, value = match.lastgroup, match[0]
        if kind == "other":
            raise Bad(f"{where(path, line)}: unexpected character {value!r}")
        if kind not in ("space", "comment"):
            # An escaped identifier ends at white space, which is not part of the name.
            yield kind, (value[1:] if kind == "escaped" else value), line
        line += value.count("\n")


def statements(text, path):
    """The netlist as statements: lists of (kind, value, line), each ended by ';' (kept out)."""
    current = []
    for token in tokens(text, path):
        if token[1] == ";" and token[0] == "punct":
            yield current
            current = []
        elif token[1] == "endmodule" and token[0] == "name":
            if current:
                raise Bad(f"{where(path, current[0][2])}: statement with no ';' before endmodule")
            yield [token]
        else:
            current.append(token)
    if current:
        raise Bad(f"{where(path, current[0][2])}: statement with no ';' at the end of the file")


def read_verilog(path):
    text = read(path, "routed netlist")
    netlist, ended, declared = None, False, {}

    def ident(token, what):
        if token[0] not in ("name", "escaped"):
            raise Bad(f"{where(path, token[2])}: {what} expected, found {token[1]!r}")
        return token[1]

    def net_ref(parts, line):
        """A connection: a net, or one bit of a vector. Empty: unconnected."""
        if not parts:
            return None
        if parts[0][0] == "number":
            raise Bad(f"{where(path, line)}: constant {parts[0][1]} on a pin: the flow ties constants through cells")
        name = ident(parts[0], "net")
        if len(parts) == 1:
            if name not in declared:
                raise Bad(f"{where(path, line)}: net {name} is not declared")
            if declared[name] is not None:
                raise Bad(f"{where(path, line)}: vector {name} on a one-bit pin")
            return name
        if len(parts) == 4 and [p[1] for p in parts[1:2] + parts[3:]] == ["[", "]"] and parts[2][0] == "number":
            bit = int(parts[2][1])
            if declared.get(name) is None or bit not in declared[name]:
                raise Bad(f"{where(path, line)}: {name}[{bit}] is not a declared bit")
            return f"{name}[{bit}]"
        raise Bad(f"{where(path, line)}: unreadable connection {' '.join(p[1] for p in parts)}")

    for st in statements(text, path):
        head, line = st[0][1], st[0][2]
        if ended:
            raise Bad(f"{where(path, line)}: text after endmodule")
        if netlist is None:
            if head != "module" or len(st) < 2:
                raise Bad(f"{where(path, line)}: the netlist must start with a module")
            name = ident(st[1], "module name")
            ports = []
            if len(st) > 2:
                inner = st[2:]
                if inner[0][1] != "(" or inner[-1][1] != ")":
                    raise Bad(f"{where(path, line)}: unreadable port list of module {name}")
                for i, token in enumerate(inner[1:-1]):
                    if i % 2 == 0:
                        ports.append(ident(token, "port"))
                    elif token[1] != ",":
                        raise Bad(f"{where(path, token[2])}: ',' expected in the port list")
            netlist = Netlist(name, ports, {})
            continue
        if head == "endmodule":
            ended = True
            continue
        if head in ("input", "output", "inout", "wire"):
            rest, bits = st[1:], None
            if rest and rest[0][1] == "[":
                if len(rest) < 5 or rest[1][0] != "number" or rest[2][1] != ":" or rest[3][0] != "number" or rest[4][1] != "]":
                    raise Bad(f"{where(path, line)}: unreadable range in {head}")
                a, b = int(rest[1][1]), int(rest[3][1])
                bits, rest = list(range(max(a, b), min(a, b) - 1, -1)), rest[5:]
            names = [ident(t, "name") for i, t in enumerate(rest) if i % 2 == 0]
            if not names or any(t[1] != "," for i, t in enumerate(rest) if i % 2 == 1):
                raise Bad(f"{where(path, line)}: unreadable {head} declaration")
            for name in names:
                if head != "wire":
                    if name not in netlist.ports:
                        raise Bad(f"{where(path, line)}: {head} {name} is not in the module's port list")
                    if bits is not None:
                        raise Bad(f"{where(path, line)}: vector port {name}: the sequencer's ports are single bits")
                    netlist.direction[name] = head
                if name in declared and (declared[name] != bits):
                    raise Bad(f"{where(path, line)}: {name} declared twice, differently")
                if name not in declared:
                    declared[name] = bits
                    netlist.nets += [name] if bits is None else [f"{name}[{b}]" for b in bits]
            continue
        if head == "assign":
            if len(st) < 4 or "=" not in [t[1] for t in st]:
                raise Bad(f"{where(path, line)}: unreadable assign")
            cut = [t[1] for t in st].index("=")
            left, right = net_ref(st[1:cut], line), net_ref(st[cut + 1:], line)
            if left is None or right is None:
                raise Bad(f"{where(path, line)}: unreadable assign")
            netlist.aliases.append((left, right, line))
            continue
        # A cell instance: CELL NAME ( .PIN(net), ... )
        if len(st) < 4 or st[0][0] not in ("name", "escaped") or st[2][1] != "(" or st[-1][1] != ")":
            raise Bad(f"{where(path, line)}: unparsable statement starting {' '.join(t[1] for t in st[:4])}")
        cell, inst = st[0][1], ident(st[1], "instance name")
        body, pins, i = st[3:-1], {}, 0
        while i < len(body):
            if body[i][1] != "." or i + 2 >= len(body) or body[i + 2][1] != "(":
                raise Bad(f"{where(path, body[i][2])}: instance {inst}: named connection .PIN(net) expected")
            pin = ident(body[i + 1], "pin")
            depth, j = 1, i + 3
            while j < len(body) and depth:
                depth += {"(": 1, ")": -1}.get(body[j][1], 0) if body[j][0] == "punct" else 0
                j += 1
            if depth:
                raise Bad(f"{where(path, body[i][2])}: instance {inst}: unclosed connection of pin {pin}")
            if pin in pins:
                raise Bad(f"{where(path, body[i][2])}: instance {inst}: pin {pin} connected twice")
            pins[pin] = net_ref(body[i + 3:j - 1], body[i][2])
            i = j
            if i < len(body):
                if body[i][1] != ",":
                    raise Bad(f"{where(path, body[i][2])}: instance {inst}: ',' expected between connections")
                i += 1
        netlist.instances.append((inst, cell, pins, line))
    if netlist is None:
        raise Bad(f"{path}: no module")
    if not ended:
        raise Bad(f"{path}: no endmodule")
    if missing := [p for p in netlist.ports if p not in netlist.direction]:
        raise Bad(f"{path}: port {missing[0]} has no direction")
    if len({i[0] for i in netlist.instances}) != len(netlist.instances):
        raise Bad(f"{path}: two instances share a name")
    return netlist


# The placed instances (DEF COMPONENTS).

def unescape(text):
    """A name as DEF and SPEF write it, with its escapes (backslash before a character) undone."""
    return re.sub(r"\\(.)", r"\1", text)


def read_def(path):
    text = read(path, "routed DEF")
    found = re.search(r"(?ms)^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b", text)
    if not found:
        raise Bad(f"{path}: no COMPONENTS section")
    start = text[:found.start(2)].count("\n") + 1
    components = []
    for chunk in found[2].split(";")[:-1]:
        words = chunk.split()
        line = start + found[2][:found[2].find(chunk)].count("\n")
        if len(words) < 3 or words[0] != "-":
            raise Bad(f"{where(path, line)}: unparsable component {' '.join(words[:4])}")
        components.append((unescape(words[1]), words[2], line))
    if found[2].split(";")[-1].strip():
        raise Bad(f"{path}: COMPONENTS ends with an unfinished statement")
    if len(components) != int(found[1]):
        raise Bad(f"{path}: COMPONENTS says {found[1]} and holds {len(components)}")
    return components


# The extracted wires (SPEF): each net's total capacitance.

def read_spef(path):
    text = read(path, "SPEF")
    names, totals, unit, date, section = {}, {}, None, "", None
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        words = line.split()
        key = words[0]
        if key == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise Bad(f"{where(path, number)}: unreadable *C_UNIT")
            try:
                unit = float(words[1]) * UNITS[words[2].upper()]
            except ValueError:
                raise Bad(f"{where(path, number)}: unreadable *C_UNIT") from None
        elif key == "*DATE":
            date = line[len(key):].strip().strip('"')
        elif key in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES", "*INDUC"):
            section = key
        elif key == "*END":
            section = None
        elif key == "*D_NET":
            if len(words) != 3:
                raise Bad(f"{where(path, number)}: unreadable *D_NET line")
            if unit is None:
                raise Bad(f"{where(path, number)}: *D_NET before *C_UNIT")
            name = names.get(words[1], words[1]) if words[1].startswith("*") else unescape(words[1])
            if name.startswith("*"):
                raise Bad(f"{where(path, number)}: {words[1]} is not in the *NAME_MAP")
            try:
                value = float(words[2])
            except ValueError:
                raise Bad(f"{where(path, number)}: unreadable capacitance {words[2]}") from None
            if value < 0 or name in totals:
                raise Bad(f"{where(path, number)}: net {name}: negative or repeated *D_NET")
            totals[name] = value * unit
            section = "*D_NET"
        elif section == "*NAME_MAP" and key.startswith("*") and key[1:].isdigit():
            if len(words) != 2:
                raise Bad(f"{where(path, number)}: unreadable *NAME_MAP entry")
            names[key] = unescape(words[1])
        elif key.startswith("*") and not key[1:].isdigit() and section not in ("*CONN", "*CAP", "*RES", "*INDUC"):
            section = None  # another header keyword
        elif section in ("*CONN", "*CAP", "*RES", "*INDUC", "*PORTS"):
            pass  # the net's pieces: only its total is used
        else:
            raise Bad(f"{where(path, number)}: unparsable line {line[:40]!r}")
    if unit is None:
        raise Bad(f"{path}: no *C_UNIT")
    if not totals:
        raise Bad(f"{path}: no *D_NET")
    return totals, date


# The RTL's port order.

def rtl_ports(path):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", read(path, "RTL"), flags=re.S)
    found = re.search(r"\bmodule\s+(\w+)\s*(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\(([^;]*)\)\s*;", text)
    if not found:
        raise Bad(f"{path}: no ANSI module header")
    ports = re.findall(r"\b(?:input|output|inout)\b[^,]*?(\w+)\s*(?:,|$)", found[2])
    if not ports:
        raise Bad(f"{path}: module {found[1]} declares no port in its header")
    return found[1], ports


# The SPICE file.

def spice_name(name, used):
    """A node or instance name of letters, digits and _, unique whatever the case (ngspice lowers it)."""
    base = re.sub(r"\W", "_", name)
    out, n = base, 1
    while out.lower() in used:
        n += 1
        out = f"{base}_{n}"
    used.add(out.lower())
    return out


def sha(path, skip=None):
    """SHA-256 of a file, less the lines that match skip (a run's date, which differs each run)."""
    data = Path(path).read_bytes()
    if skip:
        data = b"".join(line for line in data.splitlines(keepends=True) if not re.match(skip, line))
    return hashlib.sha256(data).hexdigest()


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def build(results, rtl, kit, command):
    results = Path(results)
    v_path, def_path, spef_path = results / "6_final.v", results / "6_final.def", results / "6_final.spef"
    netlist = read_verilog(v_path)
    components = read_def(def_path)
    totals, date = read_spef(spef_path) if spef_path.exists() else (None, "")
    module, order = rtl_ports(rtl)
    if module != netlist.module:
        raise Bad(f"{v_path}: module {netlist.module}, but {rtl} holds {module}")
    if sorted(order) != sorted(netlist.ports):
        raise Bad(f"{v_path}: ports {' '.join(netlist.ports)}, but {rtl} has {' '.join(order)}")
    ports, directions = kit_ports(kit), kit_directions(kit)

    # Nets, with assign's aliases merged onto one node (a port's name wins).
    parent = {net: net for net in netlist.nets}

    def root(net):
        while parent[net] != net:
            net = parent[net]
        return net

    for left, right, line in netlist.aliases:
        a, b = root(left), root(right)
        if a in netlist.ports and b in netlist.ports and a != b:
            raise Bad(f"{where(v_path, line)}: assign joins two ports, {a} and {b}")
        if a != b:
            parent[b if a in netlist.ports else a] = a if a in netlist.ports else b
    used = {"vpwr", "vgnd", "0", "gnd"}
    node = {}
    for port in order:
        if port.lower() in used:
            raise Bad(f"{v_path}: port {port} clashes with a supply's name")
        node[port] = spice_name(port, used)
        if node[port] != port:
            raise Bad(f"{v_path}: port {port} is no plain SPICE name")
    for net in netlist.nets:
        if root(net) not in node:
            node[root(net)] = spice_name(root(net), used)

    lines, kinds, loaded, names = [], {}, {}, set()
    placed = {}
    for name, cell, line in components:
        if name in placed:
            raise Bad(f"{where(def_path, line)}: two components named {name}")
        placed[name] = (cell, line)
    for inst, cell, pins, line in netlist.instances:
        if cell not in ports:
            raise Bad(f"{where(v_path, line)}: instance {inst}: the kit has no cell {cell}")
        if inst not in placed:
            raise Bad(f"{where(v_path, line)}: instance {inst} is not among {def_path.name}'s components")
        if placed[inst][0] != cell:
            raise Bad(f"{where(v_path, line)}: instance {inst} is {cell} here and {placed[inst][0]} in {def_path.name}")
        nodes = []
        for pin in pins:
            if pin not in ports[cell]:
                raise Bad(f"{where(v_path, line)}: instance {inst}: {cell} has no pin {pin}")
            if pin in SUPPLY:
                raise Bad(f"{where(v_path, line)}: instance {inst}: supply pin {pin} in the netlist; write it without power pins")
        xname = spice_name("X" + inst, names)
        for pin in ports[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pins.get(pin) is not None:
                nodes.append(node[root(pins[pin])])
                loaded[root(pins[pin])] = loaded.get(root(pins[pin]), 0) + 1
            elif directions.get(cell, {}).get(pin, "") == "OUTPUT":
                nodes.append(spice_name(f"nc_{inst}_{pin}", used))
            else:
                raise Bad(f"{where(v_path, line)}: instance {inst}: pin {pin} of {cell} is "
                          + ("an unconnected input" if cell in directions else "unconnected, and the kit's LEF has no such cell"))
        lines.append(f"{xname} {' '.join(nodes)} {cell}")
        kinds["logic"] = kinds.get("logic", 0) + 1
    logical = {inst for inst, *_ in netlist.instances}
    for name, cell, line in components:
        if name in logical:
            continue
        if cell not in ports:
            raise Bad(f"{where(def_path, line)}: component {name}: the kit has no cell {cell}")
        if signal := [p for p in ports[cell] if p not in SUPPLY]:
            raise Bad(f"{where(def_path, line)}: component {name} ({cell}) is not in {v_path.name} but has pin {signal[0]}")
        kind = next((k for k in ("fill", "tap", "decap") if k in cell.split("__")[-1]), "other")
        kinds[kind] = kinds.get(kind, 0) + 1
        lines.append(f"{spice_name('X' + name, names)} {' '.join(SUPPLY[p] for p in ports[cell])} {cell}")

    caps = []
    if totals is not None:
        for net, value in totals.items():
            if net not in parent:
                raise Bad(f"{spef_path}: net {net} is not in {v_path.name}")
        for net in dict.fromkeys(root(n) for n in netlist.nets):
            # A net with a wire: on two pins, or on a pin and a port. One pin alone has none.
            if loaded.get(net, 0) + (net in netlist.ports) > 1 and not any(root(n) == net and n in totals for n in netlist.nets):
                raise Bad(f"{spef_path}: no *D_NET for net {net}")
        merged = {}
        for net, value in totals.items():
            merged[root(net)] = merged.get(root(net), 0) + value
        for i, (net, value) in enumerate(merged.items(), 1):
            if value > 0:
                caps.append(f"Cw{i} {node[net]} vgnd {value:.4g}")

    pdk = os.environ.get("PDK_ROOT", "")
    kit_shown = "$PDK_ROOT" + str(kit)[len(pdk):] if pdk and str(kit).startswith(pdk.rstrip("/") + "/") else shown(kit)
    summary = ", ".join(f"{count} {kind}" for kind, count in kinds.items())
    head = [
        f"* {module}: the module {module} of {shown(rtl)} as routed by the stock flow, in the kit's standard cells.",
        "* GENERATED FILE: do not edit by hand; make it again with the command below.",
        f"* Made by: {command}",
        f"* From the flow run in {shown(results)}:",
        f"*   {v_path.name} sha256 {sha(v_path)}",
        f"*   {def_path.name} sha256 {sha(def_path)}",
        (f"*   {spef_path.name} sha256 {sha(spef_path, rb'[*]DATE ')} (less its *DATE line; dated {date})" if totals is not None
         else f"*   no {spef_path.name}: no wire capacitance in this file"),
        f"* RTL: {shown(rtl)} sha256 {sha(rtl)}",
        f"* Cells: the kit's SPICE in {kit_shown}/spice, ports in its .subckt order; VPWR and VPB on vpwr,",
        "* VGND and VNB on vgnd. Unconnected outputs on nodes nc_INSTANCE_PIN.",
        f"* Instances: {summary}. Wires: " + (f"{len(caps)} nets, each its total capacitance from the SPEF lumped to vgnd."
                                              if totals is not None else "none."),
    ]
    body = [f".subckt {module} {' '.join(order)} vpwr vgnd", *lines, *caps, f".ends {module}"]
    return "\n".join(head + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/seq_netlist.py", description=__doc__.split("\n")[0])
    parser.add_argument("results", help="the flow's results folder (6_final.v, 6_final.def, 6_final.spef)")
    parser.add_argument("--rtl", default="rtl/seq.sv", help="the RTL, for the port order (default rtl/seq.sv)")
    parser.add_argument("--kit", help="the kit's library folder (default $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd)")
    parser.add_argument("-o", "--out", default="spice/seq.sp", help="the file to write (default spice/seq.sp)")
    args = parser.parse_args(argv)
    try:
        kit = args.kit or (os.environ.get("PDK_ROOT") and f"{os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd")
        if not kit:
            raise Bad("PDK_ROOT is not set and no --kit is given")
        if not Path(kit).is_dir():
            raise Bad(f"missing kit folder {kit}")
        command = " ".join(["python3", "scripts/seq_netlist.py", shown(args.results)]
                           + (["--rtl", shown(args.rtl)] if args.rtl != "rtl/seq.sv" else [])
                           + (["--kit", args.kit] if args.kit else [])
                           + ["-o", shown(args.out)])
        text = build(args.results, args.rtl, kit, command)
        out = Path(args.out)
        part = out.with_name(out.name + ".part")
        part.write_text(text)
        part.replace(out)
    except Bad as error:
        print(f"seq_netlist: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"seq_netlist: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
