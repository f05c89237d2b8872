#!/usr/bin/env python3
"""Supply current of the whole converter at 1 MS/s."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import records

ROOT = Path(__file__).resolve().parent.parent
EDGE = 0.1e-9  # replayed comparator edges
DECKS = ("supply_analog", "supply_logic")


def expand(text, root, kit_root):
    """Deck text with $ROOT and $PDK_ROOT resolved, and the project's own includes inlined.

    The d_cosim wrapper names its compiled controller under $ROOT, which ngspice does not
    expand inside an included file, so project files are inlined rather than included.
    """
    lines = []
    for line in text.splitlines():
        found = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if found:
            path = Path(root) / found.group(1)
            if not path.is_file():
                raise records.RecordError(f"{path} is missing")
            lines.append(expand(path.read_text(), root, kit_root))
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


def replay_source(time, values, level, name="vcmp", node="cmp_replay"):
    """PWL source that repeats a digital record: rails at 0 and 2 level, edges of EDGE at its crossings."""
    high = 2 * level
    rises, falls = records.crossings(time, values, level), records.crossings(time, values, level, rising=False)
    edges = sorted([(instant, high) for instant in rises] + [(instant, 0.0) for instant in falls])
    state = high if values[0] > level else 0.0
    points = [(0.0, state)]
    for instant, target in edges:
        points += [(instant - EDGE / 2, state), (instant + EDGE / 2, target)]
        state = target
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise records.RecordError("the comparator record has edges closer than the replayed edge")
    text = " ".join(f"{instant:.6e} {value:.4g}" for instant, value in points)
    return f"{name} {node} 0 pwl({text})\n"


def run_deck(name, text, folder):
    """Run one deck in folder with the kit's ngspice set-up and return its log."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, env=os.environ | {"PDK": "ihp-sg13g2"})
    output = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0 or re.search(r"^(Error|.*aborted)", output, re.MULTILINE):
        raise records.RecordError(f"ngspice failed on {deck}; see {log}")
    return output


def main():
    folder = Path(records.environment_text("SIGNOFF_DIR"))
    header, netlist = records.environment_text("SIGNOFF_HEADER"), records.environment_text("SIGNOFF_NETLIST")
    dvdd = records.environment_number("SIGNOFF_DVDD")
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(kit_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    decks = {name: with_header(expand((ROOT / "bench" / f"{name}.sp").read_text(), ROOT, kit_root), header, netlist) for name in DECKS}

    # Run the converter with the controller in Icarus
    print("supply: analog path", flush=True)
    analog = figures(run_deck("supply_analog", decks["supply_analog"], folder))

    # Replay its comparator decisions into the controller's transistor cells
    print("supply: controller as transistor cells", flush=True)
    record = records.read(folder / "cmp.txt")
    (folder / "cmp_source.spice").write_text(replay_source(records.column(record, "time"), records.column(record, "cmp"), dvdd / 2))
    logic = figures(run_deck("supply_logic", decks["supply_logic"], folder))
    analog_done, logic_done = figure(analog, "done_ns", 2), figure(logic, "done_ns", 2)
    if max(abs(a - b) for a, b in zip(analog_done, logic_done)) > 2e-9:
        raise records.RecordError(f"the two decks raised done at different times: {analog_done} and {logic_done}")

    avdd, dvdd_analog, vref, dvdd_logic = (figure(analog, "avdd_ma"), figure(analog, "dvdd_ma"),
                                            figure(analog, "vref_ma"), figure(logic, "logic_ma"))
    print(f"avdd_ma = {avdd:.4f}")
    print(f"dvdd_ma = {dvdd_analog + dvdd_logic:.4f}")
    print(f"logic_ma = {dvdd_logic:.4f}")
    print(f"vref_ma = {vref:.4f}")
    print(f"current_ma = {avdd + dvdd_analog + dvdd_logic + vref:.4f}")


if __name__ == "__main__":
    records.run(main)
