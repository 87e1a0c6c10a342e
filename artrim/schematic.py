"""Schematics from templates, netlisted by xschem."""

import shutil
import subprocess
from pathlib import Path

import jinja2

from artrim.layout.tech import kit_path

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
XSCHEM_RC = "libs.tech/xschem/xschemrc"


class NetlistError(Exception):
    """A schematic could not be rendered or netlisted."""


def render(template, context, path):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        text = environment.get_template(template).render(**context)
    except jinja2.TemplateError as error:
        raise NetlistError(f"template {template}: {error}") from None
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def netlist(schematic, folder):
    """Netlist a schematic as a subcircuit with the kit's xschemrc.

    The symbols' simulation form is kept rather than their LVS form, because only it writes mult,
    which the kit's threshold mismatch divides by, and the junction areas. Sign-off's LVS reads it too.
    """
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    schematic = Path(schematic).resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = schematic.stem
    output = folder / f"{name}.spice"
    output.unlink(missing_ok=True)

    # xschem exits early without a ~/.xschem folder
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    command = ["xschem", "--rcfile", str(kit_path() / XSCHEM_RC), "-n", "-s", "-q", "-x",
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(folder), "-N", output.name, str(schematic)]

    # xschem finds the symbols of the tool's own cells in the folder that it runs in
    result = subprocess.run(command, capture_output=True, text=True, cwd=schematic.parent)
    if result.returncode != 0 or not output.is_file():
        raise NetlistError(f"xschem failed on {schematic.name} (exit {result.returncode}):\n"
                           f"{result.stdout}{result.stderr}")
    text = output.read_text()
    if f".subckt {name} " not in text or ".ends" not in text:
        raise NetlistError(f"xschem wrote no subcircuit {name} in {output}")
    missing = [line for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise NetlistError(f"xschem found no symbol for an instance of {schematic.name}: {missing[0].strip()}")
    return output
