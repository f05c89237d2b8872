"""Decks that a command bench builds and runs itself."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import records

ROOT = Path(__file__).resolve().parent.parent


def expand(text, root, kit_root, base=None):
    """Deck text with $ROOT and $PDK_ROOT resolved, and the project's own includes inlined.

    The d_cosim wrapper names its compiled controller under $ROOT, which ngspice does not
    expand inside an included file, so project files are inlined rather than included.
    A relative include is inlined when it names a project file beside the deck, in base;
    any other is left for ngspice to read from the run folder.
    """
    lines = []
    for line in text.splitlines():
        found = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        relative = re.match(r"\s*\.include\s+([^$/\s]\S*)", line, re.IGNORECASE)
        beside = (Path(base) / relative.group(1)).resolve() if relative and base is not None else None
        if found or (beside is not None and beside.is_file()):
            path = Path(root) / found.group(1) if found else beside
            if not path.is_file():
                raise records.RecordError(f"{path} is missing")
            lines.append(expand(path.read_text(), root, kit_root, path.parent))
        else:
            lines.append(line.replace("$ROOT", str(root)).replace("$PDK_ROOT", str(kit_root)))
    return "\n".join(lines)


def with_header(text, header, netlist):
    """Deck text with signoff's models and cells included after its title line."""
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def figures(log):
    """Figures that a deck echoed as "name = value ...", by name."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^([a-z_]+) = (.+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = [float(value) for value in match.group(2).split()]
            except ValueError:
                raise records.RecordError(f"unreadable figure: {line.strip()}") from None
    return found


def figure(found, name, count=1):
    values = found.get(name)
    if values is None or len(values) != count:
        raise records.RecordError(f"the deck printed no {name}" if values is None else f"{name} has {len(values)} values, not {count}")
    return values if count > 1 else values[0]


def run_deck(name, text, folder):
    """Run one deck in folder with the kit's ngspice set-up and return its log."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, env=os.environ | {"PDK": "ihp-sg13g2"},
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.console").write_text(done.stdout)
    output = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0 or re.search(r"^(Error|.*aborted)", output, re.MULTILINE):
        raise records.RecordError(f"ngspice failed on {deck}; see {log}")
    return output


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def prepare(folder):
    """Put the kit's ngspice set-up in a run folder."""
    shutil.copy(kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", Path(folder) / ".spiceinit")


def load(name, header, netlist):
    """Text of the project deck bench/NAME.sp, ready to run with signoff's models and cells."""
    path = ROOT / "bench" / f"{name}.sp"
    if not path.is_file():
        raise records.RecordError(f"{path} is missing")
    text = with_header(expand(path.read_text(), ROOT, kit_root(), path.parent), header, netlist)
    return with_kit_cells(text, netlist)


def with_kit_cells(text, netlist):
    """Deck text that includes the kit's standard cells when it uses one that signoff's netlist lacks.

    signoff puts in a command bench's netlist only the cells that the bench lists, so a deck
    that buffers its logic pins through sg13g2_buf_1 must include the kit's cells itself.
    """
    cells = kit_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    netlist_text = Path(netlist).read_text(errors="replace") if Path(netlist).is_file() else ""
    used = re.search(r"\bsg13g2_\w+\s*$", text, re.MULTILINE)
    defined = re.search(r"^\s*\.subckt\s+sg13g2_", netlist_text, re.IGNORECASE | re.MULTILINE)
    included = re.search(r"^\s*\.include\s+\S*sg13g2_stdcell\.spice", text, re.IGNORECASE | re.MULTILINE)
    if not used or defined or included:
        return text
    title, _, body = text.partition("\n")
    return f"{title}\n.include {cells}\n{body}"
