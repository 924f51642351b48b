# ============================================================================
# wiring.py : wiring capacitance of tick_osc nets from a netlist
# ============================================================================

import math
import re

MACRO = "tick_osc"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "": 1.0}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf]?)f?$",
                   re.IGNORECASE)


class WiringError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

def joined_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name=MACRO):
    """Element lines and port names of one .subckt."""
    body, ports, inside = [], None, False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if inside and keyword == ".subckt":
            raise WiringError(f".subckt {name} has no .ends before .subckt {words[1]}")
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise WiringError(f"two .subckt {name} in the netlist")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise WiringError(f"the netlist has no .subckt {name}")
    if inside:
        raise WiringError(f".subckt {name} has no .ends")
    return body, ports


def value(text):
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"capacitance {text!r} is not a number")
    number = float(match.group(1)) * SCALES[match.group(2).lower()]
    if not (math.isfinite(number) and number >= 0):
        raise WiringError(f"capacitance {text!r} is not a capacitance")
    return number


def capacitors(lines):
    """(net, net, farad) of every capacitor element, nets in lower case."""
    found = []
    for line in lines:
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise WiringError(f"capacitor line {line!r} is short")
        found.append((words[1].lower(), words[2].lower(), value(words[3])))
    return found


def nets(lines):
    """Every net name that an element line or a port names, in lower case."""
    named = set()
    for line in lines:
        words = [word for word in line.split()[1:] if "=" not in word]
        if line[0] in "xX":
            named.update(word.lower() for word in words[:-1])
        elif line[0] in "cCrRlLvViIdD":
            named.update(word.lower() for word in words[:2])
        elif line[0] in "mMqQjJ":
            named.update(word.lower() for word in words[:-1])
    return named


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

class Wiring:

    def __init__(self, text, name=MACRO):
        lines, ports = subcircuit(text, name)
        self.name = name
        self.capacitors = capacitors(lines)
        self.nets = nets(lines) | set(ports)

    def _check(self, net):
        net = net.lower()
        if net not in self.nets:
            raise WiringError(f"{self.name} has no net {net}")
        if not any(net in pair[:2] for pair in self.capacitors):
            raise WiringError(f"net {net} of {self.name} has no capacitor, so the netlist "
                              f"is not an extraction")
        return net

    def total(self, net):
        """Every capacitor between net and any other net, F."""
        net = self._check(net)
        return sum(farad for first, second, farad in self.capacitors
                   if (first == net) != (second == net))

    def coupling(self, first, second):
        """Capacitors between two nets, F."""
        first, second = self._check(first), self._check(second)
        if first == second:
            raise WiringError(f"coupling of {first} to itself")
        return sum(farad for one, other, farad in self.capacitors
                   if {one, other} == {first, second})


def figures(text):
    """Wiring of TA and TB, their difference and the CA to CB coupling, fF."""
    wiring = Wiring(text)
    ta, tb = wiring.total("ta") * 1e15, wiring.total("tb") * 1e15
    return {
        "ta_wire_ff":      ta,
        "tb_wire_ff":      tb,
        "ta_tb_diff_ff":   abs(ta - tb),
        "ca_cb_ff":        wiring.coupling("ca", "cb") * 1e15,
    }
