# ----------------------------------------------------------------------------------------------
# spice_run.py: decks, ngspice runs and their printed figures
# ----------------------------------------------------------------------------------------------
import os
import re
import subprocess

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")
IC_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
RECORDED = re.compile(r"^\*\s*Recorded at simulation time:\s*(\S+)\s*$", re.MULTILINE)
# A failed operating point (both stepping methods) silently turns into a transient one: fail
FAILED = re.compile(r"(?mi)^\s*error\b|timestep too small|source stepping failed|"
                    r"transient op started|no convergence")


def figures(text):
    """The 'name = number' lines of a log, as a dict. A value that is not a number, or a name
    printed twice with two values, is an error."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        name, value = m.group(1), float(m.group(2))
        if name in out and out[name] != value:
            raise ValueError(f"{name} printed twice with different values")
        out[name] = value
    return out


def need(found, names, where):
    """The figures named, from a dict of figures; a missing one is an error."""
    missing = [n for n in names if n not in found]
    if missing:
        raise RuntimeError(f"{where} printed no {', '.join(missing)}")
    return [found[n] for n in names]


def header(temp=None, vdd=None, path=None):
    """The signoff header of this run ($SIGNOFF_HEADER); with temp (vdd) its .temp line (its
    .param vdd line) replaced."""
    text = open(path or os.environ["SIGNOFF_HEADER"]).read()
    if temp is not None:
        text, n = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if n != 1:
            raise RuntimeError("header has no single .temp line")
    if vdd is not None:
        text, n = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if n != 1:
            raise RuntimeError("header has no single .param vdd line")
    return text


def deck_text(title, head, body, netlist=None):
    """One whole deck: title line, header, the cells' netlist, the bench's body."""
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    return f"* {title}\n{head}.include {netlist}\n{body}"


def run(name, body, head=None, work=None):
    """Write deck NAME.sp in the run's folder ($SIGNOFF_DIR), run ngspice on it and return its
    log. A non-zero exit, an error line or an interrupted analysis fails."""
    work = work or os.environ["SIGNOFF_DIR"]
    deck = os.path.join(work, name + ".sp")
    with open(deck, "w") as f:
        f.write(deck_text(name, head if head is not None else header(), body))
    log = os.path.join(work, name + ".log")
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if rc != 0 or FAILED.search(text):
        raise RuntimeError(f"ngspice failed on {deck} (see {log})")
    if re.search(r"(?i)simulation interrupted|simulation aborted", text):
        raise RuntimeError(f"ngspice stopped {deck} early (see {log})")
    return text


def node_voltages(text, at=None):
    """The node voltages of a wrnodev file, {node: volts}. With at, the file must say that it
    was recorded at that simulation time (to 1 ps)."""
    volts = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        m = IC_LINE.match(line)
        if not m:
            raise ValueError(f"not a wrnodev line: {line!r}")
        volts[m.group(1).lower()] = float(m.group(2))
    if not volts:
        raise ValueError("no node voltage in the file")
    if at is not None:
        m = RECORDED.search(text)
        if not m or abs(float(m.group(1)) - at) > 1e-12:
            raise ValueError(f"nodes not recorded at {at:g} s")
    return volts


def node_lines(volts, card=".nodeset", under=None):
    """.nodeset (starting guesses) or .ic lines from node voltages; with under, only the
    nodes of those instances (a prefix such as 'xdut.') or named exactly."""
    lines = []
    for node, value in volts.items():
        if under is None or any(node == u or (u.endswith(".") and node.startswith(u))
                                for u in under):
            lines.append(f"{card} v({node})={value!r}\n")
    if not lines:
        raise ValueError(f"no node voltage for {card}")
    return "".join(lines)


# ------------------------------------------------------------------------------------------------
# netlist reading
# ------------------------------------------------------------------------------------------------
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in a netlist (names lower case)."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {words[1]} inside .subckt {current}")
            current = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w]
            found[current] = (ports, [])
        elif key == ".ends":
            if current is None:
                raise ValueError(".ends with no .subckt")
            current = None
        elif current is not None and not key.startswith("."):
            found[current][1].append(line)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return found


def instance_nodes(line):
    """(name, nodes, subcircuit) of an X line; parameters (w=...) dropped."""
    words = [w for w in line.split() if "=" not in w]
    if len(words) < 3:
        raise ValueError(f"short instance line: {line!r}")
    return words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()


def mos_devices(text, top, path):
    """Every kit MOS device under subcircuit TOP instantiated as PATH, flattened: a list of
    dicts with the ngspice device name (for altermod and @dev[...]), model, parent instance
    path and the nets d, g, s, b in the parent's own names."""
    subs = subcircuits(text)
    if top.lower() not in subs:
        raise ValueError(f"no .subckt {top} in the netlist")
    devices = []

    def walk(name, where, depth):
        if depth > 20:
            raise ValueError("subcircuits nested too deep (a loop?)")
        for line in subs[name][1]:
            if not line[0] in "xX":
                continue
            inst, nodes, sub = instance_nodes(line)
            if sub in MOS_MODELS:
                if len(nodes) != 4:
                    raise ValueError(f"MOS {inst} in {name} has {len(nodes)} nodes")
                d, g, s, b = nodes
                devices.append({"device": f"@n.{where}.{inst}.n{sub}", "model": sub,
                                "parent": where, "d": d, "g": g, "s": s, "b": b})
            elif sub in subs:
                walk(sub, f"{where}.{inst}", depth + 1)

    walk(top.lower(), path.lower(), 0)
    return devices


def net_is(net, names):
    """True when a net is one of the names, also under an instance-path prefix such as
    xea_DA or xdut.xea.da (as an extracted netlist may name it)."""
    net = net.lower()
    for name in names:
        name = name.lower()
        if net == name or net.endswith("_" + name) or net.endswith("." + name) \
                or net.endswith("/" + name):
            return True
    return False
