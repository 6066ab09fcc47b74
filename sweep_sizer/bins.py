"""Model bin check"""

import os
import re
from pathlib import Path

DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MODELS_FILE = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_fet.spice"

# The kit's models_global.spice sets .option scale=1.0u, so an instance's w and l are in um
# while a bin's lmin, lmax, wmin and wmax are in metres.
SCALE = 1e-6

# ngspice's INPgetModBin (src/spicelib/parser/inpgmod.c) takes an instance into a bin when
# in_range() holds for both l and w: min < value < max, or value within 1e-9 m of min or of max.
# Both edges are therefore accepted with a 1 nm margin, although the source's own comment
# gives the rule as min <= value < max. W is divided by nf only when wnflag is set, so this
# check refuses any nf other than 1.
# The rule was read in the ngspice source and tried on the installed ngspice-45 with the kit's
# tt models: nfet w=0.4195 l=0.15 and w=0.42 l=0.1495 simulate, while w=0.4185, l=0.1485,
# w=1010.002 and l=20.2015 print "could not find a valid modelname".
EDGE_TOLERANCE = 1e-9

PLAIN_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

_cache = {}


class BinError(ValueError):
    """A transistor outside its model's bins, or bins that can't be read."""


def clear_cache():
    """Forget the bins read so far."""
    _cache.clear()


def _models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BinError(f"PDK_ROOT is not set, so $PDK_ROOT/{MODELS_FILE} can't be read")
    path = Path(root) / MODELS_FILE
    if not path.is_file():
        raise BinError(f"models file {path} not found")
    return path


def _statements(text, source):
    """SPICE statements with their continuation lines joined and comments dropped."""
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise BinError(f"{source}: continuation line with nothing before it: {stripped}")
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)

    # Join spaced assignments such as "w = 0.84"
    return [re.sub(r"\s*=\s*", "=", statement) for statement in statements]


def _assignments(tokens):
    values = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            values[key.lower()] = value
    return values


def _parse_device(device, path):
    """Each bin of one device's model as (lmin, lmax, wmin, wmax) in metres."""
    statements = _statements(path.read_text(), path)

    # Find the device's subcircuit
    start = None
    for index, statement in enumerate(statements):
        tokens = statement.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == device:
            start = index
            break
    if start is None:
        raise BinError(f"{path}: no .subckt {device}")
    body = []
    for statement in statements[start + 1:]:
        if statement.split()[0].lower() == ".ends":
            break
        body.append(statement)
    else:
        raise BinError(f"{path}: .subckt {device} has no .ends")

    # Name the model on its M line
    models = set()
    for statement in body:
        if statement[:1].lower() != "m":
            continue
        bare = [token for token in statement.split() if "=" not in token]
        if len(bare) != 6:
            raise BinError(f"{path}: can't read the model of {device} from: {statement[:80]}")
        models.add(bare[5].lower())
    if len(models) != 1:
        raise BinError(f"{path}: .subckt {device} names {len(models)} models, not one")
    model = models.pop()

    # Read each bin's limits
    polarity = "pmos" if "pfet" in device else "nmos"
    found = []
    for statement in body:
        tokens = statement.split()
        if tokens[0].lower() != ".model" or len(tokens) < 3:
            continue
        if not re.fullmatch(re.escape(model) + r"\.\d+", tokens[1].lower()):
            continue
        if tokens[2].lower() != polarity:
            raise BinError(f"{path}: .model {tokens[1]} is {tokens[2]}, not {polarity}")
        limits = _assignments(tokens[3:])
        try:
            edges = tuple(float(limits[key]) for key in ("lmin", "lmax", "wmin", "wmax"))
        except (KeyError, ValueError) as error:
            raise BinError(f"{path}: can't read the limits of .model {tokens[1]}: {error}") from error
        lmin, lmax, wmin, wmax = edges
        if not (0 < lmin < lmax and 0 < wmin < wmax):
            raise BinError(f"{path}: .model {tokens[1]} has limits out of order: {edges}")
        found.append(edges)
    if not found:
        raise BinError(f"{path}: no .model {model}.N bins in .subckt {device}")
    return found


def _device_bins(device):
    """The device's bins in metres, read once per process."""
    if device not in DEVICES:
        raise BinError(f"unknown device {device}; bins are read for {', '.join(DEVICES)}")
    if device not in _cache:
        _cache[device] = _parse_device(device, _models_path())
    return _cache[device]


def _um(metres):
    return round(metres / SCALE, 9)


def bins(device):
    """The device's bins as (lmin, lmax, wmin, wmax) in um."""
    return [tuple(_um(edge) for edge in edges) for edges in _device_bins(device)]


def edges():
    """The edges between two bins of the devices' lengths and widths in um: (lengths, widths).

    The least and greatest size that any bin takes are left out, as no bin lies beyond them."""
    lengths, widths = set(), set()
    for device in DEVICES:
        ranges = bins(device)
        lengths.update(value for least, most, _, _ in ranges for value in (least, most))
        widths.update(value for _, _, least, most in ranges for value in (least, most))
        lengths -= {min(least for least, _, _, _ in ranges), max(most for _, most, _, _ in ranges)}
        widths -= {min(least for _, _, least, _ in ranges), max(most for _, _, _, most in ranges)}
    return sorted(lengths), sorted(widths)


def _in_range(value, least, most):
    return abs(value - least) < EDGE_TOLERANCE or abs(value - most) < EDGE_TOLERANCE or least < value < most


def _gap_edges(value, ranges):
    """The nearest bin edges below and above a value that no range holds."""
    below = max((most for least, most in ranges if most <= value), default=None)
    above = min((least for least, most in ranges if least >= value), default=None)
    return below, above


def check_instance(device, w, l):
    """Raise BinError unless some bin of the device's model holds w and l (um)."""
    found = _device_bins(device)
    width = w * SCALE
    length = l * SCALE
    if any(_in_range(length, lmin, lmax) and _in_range(width, wmin, wmax) for lmin, lmax, wmin, wmax in found):
        return

    # Name the nearest edges
    reasons = []
    least_l = min(edges[0] for edges in found)
    most_l = max(edges[1] for edges in found)
    least_w = min(edges[2] for edges in found)
    most_w = max(edges[3] for edges in found)
    if length < least_l - EDGE_TOLERANCE:
        reasons.append(f"least l {_um(least_l):.10g} um")
    if length > most_l + EDGE_TOLERANCE:
        reasons.append(f"greatest l {_um(most_l):.10g} um")
    if width < least_w - EDGE_TOLERANCE:
        reasons.append(f"least w {_um(least_w):.10g} um")
    if width > most_w + EDGE_TOLERANCE:
        reasons.append(f"greatest w {_um(most_w):.10g} um")
    if not reasons:
        covering = [edges for edges in found if _in_range(length, edges[0], edges[1])]
        if not covering:
            below, above = _gap_edges(length, [(edges[0], edges[1]) for edges in found])
            reasons.append(f"l lies in a gap between bin edges {_um(below):.10g} and {_um(above):.10g} um")
        else:
            below, above = _gap_edges(width, [(edges[2], edges[3]) for edges in covering])
            edge_text = " and ".join(f"{_um(edge):.10g}" for edge in (below, above) if edge is not None)
            reasons.append(f"at this l, w lies outside the bins, nearest edges {edge_text} um")
    raise BinError(f"{device} w={w:.10g} l={l:.10g} um falls in no model bin ({', '.join(reasons)})")


def _size(parameters, key, line):
    """One plain number in um from an instance's parameters."""
    if key not in parameters:
        raise BinError(f"no {key}= in: {line}")
    text = parameters[key]

    # Refuse suffixes because the kit's scale makes 0.84u mean 0.84e-12 m
    if not PLAIN_NUMBER.fullmatch(text):
        raise BinError(f"{key}={text} is not a plain number in um, in: {line}")
    value = float(text)
    if value <= 0:
        raise BinError(f"{key}={text} is not a positive size, in: {line}")
    return value


def _instance(tokens, line):
    """The device and parameters of an instance that names an nfet or pfet, else None."""
    if not any(token.lower() in DEVICES for token in tokens[1:] if "=" not in token):
        return None

    # Expect nodes, the device, then only assignments
    bare = []
    for token in tokens[1:]:
        if "=" in token:
            break
        bare.append(token)
    device = bare[-1].lower() if bare else ""
    if device not in DEVICES:
        raise BinError(f"can't find the device after the nodes in: {line}")
    parameters = {}
    for token in tokens[len(bare) + 1:]:
        key, equals, value = token.partition("=")
        if not equals:
            raise BinError(f"can't read {token!r} among the parameters of: {line}")
        key = key.lower()
        if key in parameters:
            raise BinError(f"{key}= is given twice in: {line}")
        parameters[key] = value
    return device, parameters


def check_netlist(text, source="netlist"):
    """Check every nfet and pfet instance of a SPICE text; return how many were checked."""
    checked = 0
    for statement in _statements(text, source):
        if statement[:1].lower() != "x":
            continue
        tokens = statement.split()
        try:
            instance = _instance(tokens, statement)
            if instance is None:
                continue
            device, parameters = instance
            w = _size(parameters, "w", statement)
            l = _size(parameters, "l", statement)

            # Refuse fingers because ngspice may bin on w/nf
            if "nf" in parameters and not (PLAIN_NUMBER.fullmatch(parameters["nf"]) and float(parameters["nf"]) == 1):
                raise BinError(f"nf={parameters['nf']} is not checked, only nf=1, in: {statement}")

            check_instance(device, w, l)
        except BinError as error:
            raise BinError(f"{source}: {tokens[0]}: {error}") from error
        checked += 1
    return checked
