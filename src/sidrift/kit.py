# ----------------------------------------------------------------------
# kit.py  Process kit model sections and device cards
# ----------------------------------------------------------------------

import json
import os
import re
from functools import lru_cache
from pathlib import Path


class KitError(Exception):
    pass


def kit_root(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} not found under PDK_ROOT ({root})")
    return path


def combined_library(kit):
    folder = kit_root(kit) / "libs.tech" / "combined"
    found = sorted(folder.glob("*.lib.spice"))
    if len(found) != 1:
        raise KitError(f"kit {kit!r}: expected one *.lib.spice in {folder}, found {len(found)}")
    return found[0]


@lru_cache(maxsize=None)
def version(kit):
    """The kit's build and its device library, as open_pdks records them."""
    path = kit_root(kit) / ".config" / "nodeinfo.json"
    try:
        info = json.loads(path.read_text())
        build = info["build"]["open_pdks"]
        commit = info["commit"]["open_pdks"]
        devices = info["primitive"]["sky130_fd_pr"]
    except FileNotFoundError:
        raise KitError(f"kit {kit!r}: no {path}, so its version cannot be told") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{path}: cannot read the open_pdks version ({error})") from None
    return f"{kit} from open_pdks {build} (commit {commit[:12]}), sky130_fd_pr {devices[:12]}"


@lru_cache(maxsize=None)
def section_lines(kit, section):
    """Lines of one process section, with includes made absolute."""
    library = combined_library(kit)
    lines = []
    inside = False
    for raw in library.read_text().splitlines():
        line = raw.strip()
        if re.fullmatch(rf"\.lib\s+{re.escape(section)}", line, re.IGNORECASE):
            inside = True
            continue
        if inside and re.match(r"\.endl\b", line, re.IGNORECASE):
            break
        if not inside or not line or line.startswith("*"):
            continue
        include = re.fullmatch(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            target = (library.parent / include.group(1)).resolve()
            if not target.is_file():
                raise KitError(f"{library}: section {section} includes a missing file {target}")
            lines.append(f".include {target}")
        elif line.lower().startswith(".param"):
            lines.append(line)
        else:
            raise KitError(f"{library}: section {section}: unexpected line {line!r}")
    if not lines:
        raise KitError(f"{library}: no process section {section!r}")
    return tuple(lines)


@lru_cache(maxsize=None)
def oxide_thickness(kit, model):
    """toxe of a device subcircuit, in metres; every bin must agree."""
    library = combined_library(kit)
    models = library.parent / "continuous" / "models_fet.spice"
    text = models.read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(model)}\s", text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise KitError(f"{models}: no subcircuit {model}")
    end = re.search(rf"^\.ends\s+{re.escape(model)}\b", text[start.end():], re.MULTILINE | re.IGNORECASE)
    if not end:
        raise KitError(f"{models}: subcircuit {model} has no .ends")
    body = text[start.end():start.end() + end.start()]
    values = {float(value) for value in re.findall(r"\btoxe\s*=\s*([0-9.eE+-]+)", body)}
    if len(values) != 1:
        raise KitError(f"{models}: {model} has {len(values)} distinct toxe values, expected one")
    return values.pop()
