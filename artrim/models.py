"""Model cards of a corner."""

import re
from pathlib import Path

from artrim.layout.tech import TechError, kit_path

LIBRARY = Path("libs.tech/combined/sky130.lib.spice")

# Passive files of a section, swapped for the corner's own
RESISTOR_PARAMETERS = re.compile(r"continuous/parameters_res_[a-z]+\.spice")
CAPACITOR_PARAMETERS = re.compile(r"continuous/parameters_cap_[a-z]+\.spice")
RESISTOR_MODELS = re.compile(r"rescap/res_[a-z]+__cap_[a-z]+\.spice")
PARAMETER_NAMES = {"low": "low", "nominal": "nom", "high": "high"}
RESCAP_NAMES = {"low": "low", "nominal": "typical", "high": "high"}

# Left out: the legacy discrete models (RF devices, vpp capacitors, SONOS and SRAM cells), which the project
# does not use
DROPPED = re.compile(r"corners/.*|rescap/res_[a-z]+__cap_[a-z]+__lin\.spice")
KEPT = re.compile(r"continuous/[\w.]+\.spice")

# Files that every corner's cards must hold
NEEDED = {
    "transistor parameters": re.compile(r"continuous/parameters_fet_[a-z]+\.spice"),
    "resistor parameters": RESISTOR_PARAMETERS,
    "capacitor parameters": CAPACITOR_PARAMETERS,
    "transistor models": re.compile(r"continuous/models_fet\.spice"),
    "resistor models": re.compile(r"continuous/models_resistors\.spice"),
    "capacitor models": re.compile(r"continuous/models_capacitors\.spice"),
    "fixed-width resistors": RESISTOR_MODELS,
}

INCLUDE = re.compile(r"""^[ \t]*\.include[ \t]+["']?([^"'\s]+)["']?[ \t]*$""", re.IGNORECASE | re.MULTILINE)


class ModelError(TechError):
    """A corner whose model cards the kit cannot give."""


def section_name(corner, mismatch=False):
    """The kit's library section of a corner's process, with device mismatch or without."""
    return f"{corner.process}_mm" if mismatch else corner.process


def section_lines(library, name):
    """Numbered lines between `.lib name` and `.endl` of the library."""
    try:
        lines = Path(library).read_text().splitlines()
    except FileNotFoundError:
        raise ModelError(f"{library}: no such model library") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{library}: cannot read: {error}") from None

    inside = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if inside is None and keyword == ".lib" and len(words) == 2 and words[1].lower() == name:
            inside = []
        elif inside is not None and keyword == ".endl":
            return inside
        elif inside is not None and keyword == ".lib":
            raise ModelError(f"{library}:{number}: section {name} has no .endl before this .lib")
        elif inside is not None:
            inside.append((number, line.strip()))
    if inside is None:
        raise ModelError(f"{library}: no section {name}")
    raise ModelError(f"{library}: section {name} has no .endl")


def swapped(name, corner):
    """A passive file of the section, named for the corner's resistor and capacitor corners."""
    if RESISTOR_PARAMETERS.fullmatch(name):
        return f"continuous/parameters_res_{PARAMETER_NAMES[corner.res]}.spice"
    if CAPACITOR_PARAMETERS.fullmatch(name):
        return f"continuous/parameters_cap_{PARAMETER_NAMES[corner.cap]}.spice"
    if RESISTOR_MODELS.fullmatch(name):
        return f"rescap/res_{RESCAP_NAMES[corner.res]}__cap_{RESCAP_NAMES[corner.cap]}.spice"
    return name


def included(path):
    """The files that a model file includes, relative to its folder."""
    return [path.parent / match[1] for match in INCLUDE.finditer(path.read_text())]


def model_cards(corner, mismatch=False, kit=None):
    """The cards that load the models of a corner that the project's devices use, lighter than the section.

    corner is a corner of the specification (process, res and cap); mismatch takes the process's _mm section,
    which the Monte Carlo decks need. The cards are the section's .param lines and its continuous parameter and
    model files in the section's order, with the resistor and capacitor parameter files of the corner's res and
    cap, and the section's fixed-width resistor file (rescap/res_<res>__cap_<cap>.spice, which includes the
    res_xhigh_po_0p35 to _5p73 wrappers and holds the passive corner's sheet and contact values). The legacy discrete
    models are left out. The cards include the files directly, because ngspice takes about 5 s to select a
    section of the kit's combined library with .lib, and well under a second to read the files that the
    section includes. kit is the sky130A folder, by default the one under PDK_ROOT. Each card is one line,
    `.param ...` or `.include "<absolute path>"`. Raises ModelError, naming the library, section and file, where
    the kit lacks the section or a file that the cards need, or where the section holds a line that these
    rules do not place.
    """
    library = (Path(kit) if kit else kit_path()) / LIBRARY
    name = section_name(corner, mismatch)
    where = f"section {name} with res {corner.res} and cap {corner.cap}"
    for part, value in (("res", corner.res), ("cap", corner.cap)):
        if value not in PARAMETER_NAMES:
            raise ModelError(f"{library}: {where}: {part} {value!r} is not one of {', '.join(PARAMETER_NAMES)}")

    # cards of the section
    cards, found, continued = [], [], False
    for number, line in section_lines(library, name):
        keyword = line.split()[0].lower()
        if line.startswith("*"):
            continue
        if keyword == ".param":
            cards.append(line)
            continued = True
            continue
        if line.startswith("+") and continued:
            cards.append(line)
            continue
        continued = False
        match = INCLUDE.match(line)
        if not match:
            raise ModelError(f"{library}:{number}: {where}: the model cards cannot place {line!r}")
        file = match[1]
        if DROPPED.fullmatch(file):
            continue
        if not (KEPT.fullmatch(file) or RESISTOR_MODELS.fullmatch(file)):
            raise ModelError(f"{library}:{number}: {where}: the model cards neither keep nor drop {file}")
        file = swapped(file, corner)
        found.append(file)
        cards.append(f'.include "{library.parent / file}"')

    # needed files
    for kind, pattern in NEEDED.items():
        count = sum(1 for file in found if pattern.fullmatch(file))
        if count != 1:
            raise ModelError(f"{library}: {where} names {count} {kind} files, not one")
    for file in found:
        path = library.parent / file
        if not path.is_file():
            raise ModelError(f"{library}: {where} needs {path}, which the kit lacks")
        for inner in included(path):
            if not inner.is_file():
                raise ModelError(f"{path}: {where} needs {inner}, which the kit lacks")
    return cards
