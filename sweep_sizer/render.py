"""Netlist and layout parameter rendering"""

import os
import tempfile
from pathlib import Path

import jinja2

from . import bins, geometry
from . import sizes as sizes_module

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("pixel", "column", "pixel_tile", "column_bias")


def write_atomic(path, text, check=None):
    """Write a file through a temporary one beside it; check, when given, reads the temporary file
    first and raises to leave the file as it was."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        if check:
            check(Path(temporary))
        os.replace(temporary, path)
    finally:
        Path(temporary).unlink(missing_ok=True)


JUNCTIONS = ("ad", "as", "pd", "ps")

# Values that set the cells' structure rather than a device's size
STRUCTURE_KEYS = ("trim_bits", "trim_unit_instances")

# Sizes of the trim DAC's transistors, whose rows in the column set their junctions
TRIM_SIZE_KEYS = ("trim_unit_w", "trim_unit_l", "trim_lsb_l")


def cell_texts(template_dir, netlist_values):
    """Each cell's SPICE template rendered with the given template values, by cell."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(template_dir)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    texts = {}
    for cell in CELLS:
        try:
            texts[cell] = environment.get_template(f"{cell}.spice").render(**netlist_values)
        except jinja2.TemplateNotFound as error:
            raise sizes_module.SizesError(f"template {cell}.spice not found in {template_dir}") from error
        except jinja2.UndefinedError as error:
            raise sizes_module.SizesError(f"template {cell}.spice: {error}") from error
    return texts


def netlist_texts(values, template_dir):
    """The cells with every size written as a number, by cell."""
    return cell_texts(template_dir, dict(values, **geometry.device_junctions(values)))


def render_netlists(values, template_dir, out_dir):
    """Render each cell's SPICE template with the sizes."""
    written = []
    for cell, text in netlist_texts(values, template_dir).items():
        target = Path(out_dir) / f"{cell}.spice"
        write_atomic(target, text)
        written.append(target)
    return written


def parameters(values):
    """Every value that the parameterised cells and the operating point take as a .param, by name.

    Each is the text that the numeric cells carry, so both renderings simulate the same numbers."""
    found = {}
    for key, value in values.items():
        if key not in STRUCTURE_KEYS:
            found[key] = f"{value:.12g}"
    for device, drawn in geometry.device_geometry(values).items():
        if device == "trim_unit":
            for bit, junction in enumerate(drawn):
                found.update({f"trim_unit_{name}_{bit}": f"{junction[name]:.6g}" for name in JUNCTIONS})
            continue
        found.update({f"{device}_{name}": f"{drawn['junctions'][name]:.6g}" for name in JUNCTIONS})
        if device in geometry.FOLD_MAX:
            found[f"{device}_finger_w"] = f"{drawn['width']:g}"
    found.update(operating_parameters(values))
    return found


# ngspice bins a transistor whose width or length is given as an expression, when either sits
# within 1 nm above a bin edge, into the bin below, and the same transistor given in numbers into the
# bin above, as the numeric cells and the extracted netlists do. Such a transistor is written in numbers.
EDGE_BAND_UM = 0.0015


def at_bin_edge(width, length):
    """Whether a transistor's width or length sits at one of the kit's model bin edges."""
    lengths, widths = bins.edges()
    return (any(abs(length - edge) < EDGE_BAND_UM for edge in lengths)
            or any(abs(width - edge) < EDGE_BAND_UM for edge in widths))


def parameterised_texts(values, template_dir, variables=None):
    """The cells with the design variables as .param expressions, by cell.

    Every size that is not among the variables (all of them when variables is None), and the values
    derived from it, stays a number, because ngspice evaluates each expression again at every reset.
    Two sizes tables whose parameterised cells are equal can share one deck and differ only by
    alterparam. The folded devices' finger counts, the trim bits and the width and length of every
    transistor at a model bin edge stay numbers too."""
    variables = set(values) - set(STRUCTURE_KEYS) if variables is None else set(variables)
    numbers = dict(values, **geometry.device_junctions(values))
    template_values = dict(numbers)
    template_values.update({key: f"{{{key}}}" for key in variables if key in values and key not in STRUCTURE_KEYS})
    if variables & {"photodiode_width", "photodiode_height"}:
        template_values["photodiode_area"] = "{photodiode_area}"
        template_values["photodiode_perim"] = "{photodiode_perim}"
    junction_text = lambda device: " ".join(f"{name}={{{device}_{name}}}" for name in JUNCTIONS)  # noqa: E731
    for device, drawn in geometry.device_geometry(values).items():
        if device == "trim_unit":
            if variables & set(TRIM_SIZE_KEYS):
                template_values["trim_unit_junctions"] = [
                    " ".join(f"{name}={{trim_unit_{name}_{bit}}}" for name in JUNCTIONS) for bit in range(len(drawn))]
            for length in ("trim_unit_l", "trim_lsb_l"):
                if at_bin_edge(values["trim_unit_w"], values[length]):
                    template_values["trim_unit_w"] = values["trim_unit_w"]
                    template_values[length] = values[length]
            continue
        if f"{device}_w" in variables:
            template_values[f"{device}_junctions"] = junction_text(device)
        edge = at_bin_edge(drawn["width"], values[f"{device}_l"])
        if edge:
            template_values[f"{device}_w"] = values[f"{device}_w"]
            template_values[f"{device}_l"] = values[f"{device}_l"]
        if device in geometry.FOLD_MAX and f"{device}_w" in variables and not edge:
            template_values[f"{device}_finger_w"] = f"{{{device}_finger_w}}"
    return cell_texts(template_dir, template_values)


def tcl_text(values, source):
    """The sizes as a Tcl array for the Magic generators."""
    lines = [f"# Generated by sweep_sizer.render from {source}", ""]
    for key in sorted(values):
        lines.append(f"set size({key}) {values[key]}")
    return "\n".join(lines) + "\n"


def operating_parameters(values):
    """The operating point's parameters, by name, as the benches take them."""
    area, perimeter = geometry.hole(values["follower_l"])
    return {"ibias": f"{values['ibias']:.12g}u", "hole_area": f"{area:.6g}", "hole_perim": f"{perimeter:.6g}"}


def operating_text(values, source):
    """The operating point as SPICE parameters for the benches."""
    found = operating_parameters(values)
    lines = [f"* Operating point, generated by sweep_sizer.render from {source}"]
    lines.append(f".param ibias={found['ibias']}")
    lines.append(f".param hole_area={found['hole_area']} hole_perim={found['hole_perim']}")
    return "\n".join(lines) + "\n"


def render_values(values, template_dir, build_dir, source="a sizes table"):
    """Netlists into build/cells, the operating point into build/benches and sizes.tcl into build."""
    written = render_netlists(values, template_dir, Path(build_dir) / "cells")
    target = Path(build_dir) / "benches" / "operating.spice"
    write_atomic(target, operating_text(values, source))
    written.append(target)
    target = Path(build_dir) / "sizes.tcl"
    write_atomic(target, tcl_text(values, source))
    written.append(target)
    return written


def render_all(sizes_path, template_dir, build_dir):
    """Render a sizes file's netlists, operating point and layout sizes into build."""
    return render_values(sizes_module.flatten(sizes_module.load(sizes_path)), template_dir, build_dir, sizes_path)
