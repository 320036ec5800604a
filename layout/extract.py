"""Own extracted netlist of a drawn block, built from Magic's flat extraction of its GDS.

Magic can't extract the kit's svaricap and finds each npn13G2 with one unconnected emitter, so
those devices are taken from the schematic, and everything else (MOS, resistors, MIM caps and the
wiring capacitors) is kept as Magic found it. The metal inside each varicap's own footprint is
already in the kit's varicap model, so the capacitance that Magic finds on a lone varicap cell is
taken off the core's, once for every varicap.
"""

import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

CELL = "vco_core"
TANK = ("cp", "cn")

# model: number of nets before the model name
KEPT = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "sg13_lv_nmos": 4, "rppd": 3, "rsil": 3,
        "rhigh": 3, "cap_cmim": 2}
STRAY = "sg13_lv_pmos"
NPN = "npn13g2"
VARICAP = "sg13_hv_svaricap"
STRAYS_PER_VARICAP = 4

MAGIC_SCRIPT = """drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error {{no cell {cell}}} }}
load {cell}
select top cell
expand
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {cell}.magic.spice
puts "EXTRACTION DONE"
quit -noprompt
"""


class ExtractError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(" $ ")[0].strip()
        if line.startswith("+"):
            if not lines:
                raise ExtractError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return [(number, line) for number, line in lines if line and not line.startswith("*")]


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?f?", text.lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * scale.get(match[2], 1.0)


def net(name):
    return name.replace("#", "")


def parse_magic(text):
    """Ports, devices (name, model, nets, parameters) and capacitors (name, a, b, farads)."""
    ports, devices, capacitors, ended = None, [], [], False
    for number_, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise ExtractError(f"line {number_}: a second .subckt")
            ports = [net(word) for word in words[2:]]
        elif head == ".ends":
            ended = True
        elif ports is None or ended:
            raise ExtractError(f"line {number_}: outside the subcircuit: {line}")
        elif head.startswith("c") and len(words) == 4:
            try:
                farads = number(words[3])
            except ValueError:
                raise ExtractError(f"line {number_}: capacitor value not understood: {line}") from None
            capacitors.append((words[0], net(words[1]), net(words[2]), farads))
        elif head.startswith("x"):
            models = [index for index, word in enumerate(words)
                      if word.lower() in KEPT or word.lower() in (STRAY, NPN)]
            if len(models) != 1:
                raise ExtractError(f"line {number_}: no known device model: {line}")
            index = models[0]
            model = words[index].lower()
            parameters = words[index + 1:]
            wanted = KEPT.get(model, 4)
            if index - 1 != wanted or not all("=" in word for word in parameters):
                raise ExtractError(f"line {number_}: {model} with {index - 1} nets: {line}")
            devices.append((words[0], model, [net(word) for word in words[1:index]], parameters))
        else:
            raise ExtractError(f"line {number_}: not understood: {line}")
    if ports is None or not ended:
        raise ExtractError("no complete .subckt in Magic's netlist")
    return ports, devices, capacitors


def parse_schematic(text, cell=CELL):
    """Port order and the npn13G2 and svaricap instance lines of the schematic netlist."""
    ports, npns, varicaps = None, [], []
    for _, line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
        elif ports is not None and words[0].lower().startswith("x"):
            models = [word.lower() for word in words if "=" not in word]
            if NPN in models:
                npns.append((line, words[1:5]))
            elif VARICAP in models:
                varicaps.append((line, words[1:5]))
    if ports is None:
        raise ExtractError(f"the schematic netlist has no .subckt {cell}")
    return ports, npns, varicaps


def merge_fingers(devices):
    """Parallel MOS fingers as one device each, with w, ng and the junctions summed."""
    groups = {}
    for name, model, nets, parameters in devices:
        values = dict(word.split("=", 1) for word in parameters)
        if not model.startswith("sg13_") or set(values) - {"w", "l", "ng", "m", "ad", "as", "pd", "ps"} \
                or values.get("m", "1") != "1":
            groups[(name,)] = [(name, model, nets, parameters)]
            continue
        drain, gate, source, bulk = nets
        key = (model, frozenset((drain, source)), gate, bulk, values["l"])
        groups.setdefault(key, []).append((name, model, nets, values))

    merged = []
    for key, members in groups.items():
        if len(key) == 1:
            merged += members
            continue
        name, model, nets, _ = members[0]
        width, fingers = 0.0, 0
        junction = defaultdict(float)
        for _, _, (drain, _, source, _), values in members:
            width += number(values["w"])
            fingers += int(float(values.get("ng", "1")))
            junction[("a", drain)] += number(values.get("ad", "0"))
            junction[("p", drain)] += number(values.get("pd", "0"))
            junction[("a", source)] += number(values.get("as", "0"))
            junction[("p", source)] += number(values.get("ps", "0"))
        drain, source = nets[0], nets[2]
        parameters = [f"ad={junction[('a', drain)]:.6g}", f"pd={junction[('p', drain)]:.6g}",
                      f"as={junction[('a', source)]:.6g}", f"ps={junction[('p', source)]:.6g}",
                      f"w={width:.6g}", f"l={members[0][3]['l']}", f"ng={fingers}"]
        if drain == source:
            raise ExtractError(f"{name}: drain and source on one net {drain}")
        merged.append((name, model, nets, parameters))
    return merged


def footprint(magic_text):
    """Capacitance inside one lone varicap cell, by terminal pair: gate-gate, gate-well, gate-bn, well-bn."""
    _, devices, capacitors = parse_magic(magic_text)
    strays = [nets for _, model, nets, _ in devices if model == STRAY]
    if len(strays) != STRAYS_PER_VARICAP:
        raise ExtractError(f"the lone varicap shows {len(strays)} end devices, {STRAYS_PER_VARICAP} expected")
    gates = {nets[1] for nets in strays}
    wells = {nets[3] for nets in strays}
    others = {net_ for nets in strays for net_ in (nets[0], nets[2])} - gates
    if len(gates) != 2 or len(wells) != 1 or len(others) != 1:
        raise ExtractError("the lone varicap's gates, well and bulk side are not told apart")
    role = {net_: "gate" for net_ in gates}
    role.update({net_: "well" for net_ in wells})
    role.update({net_: "bn" for net_ in others})

    pairs = defaultdict(float)
    for name, a, b, farads in capacitors:
        if a not in role or b not in role:
            raise ExtractError(f"{name} of the lone varicap reaches a net that is not its own")
        pairs[tuple(sorted((role[a], role[b])))] += farads
    if pairs[("gate", "gate")] <= 0:
        raise ExtractError("the lone varicap shows no gate-to-gate capacitance")

    # both gates are drawn alike, so their shares to the well and the bulk side are halved
    return {"gate_gate": pairs[("gate", "gate")], "gate_well": pairs[("gate", "well")] / 2,
            "gate_bn": pairs[("bn", "gate")] / 2, "well_bn": pairs[("bn", "well")]}


def drop_footprints(wired, varicaps, inside):
    """Wiring capacitors less the varicaps' own metal, taken off each terminal pair in proportion."""
    drop = defaultdict(float)
    for _, (gate_one, well, gate_two, bulk) in varicaps:
        for a, b, share in ((gate_one, gate_two, "gate_gate"), (gate_one, well, "gate_well"),
                            (gate_two, well, "gate_well"), (gate_one, bulk, "gate_bn"),
                            (gate_two, bulk, "gate_bn"), (well, bulk, "well_bn")):
            drop[frozenset((a, b))] += inside[share]

    total = defaultdict(float)
    for _, a, b, farads in wired:
        total[frozenset((a, b))] += farads
    for pair, farads in drop.items():
        if farads > total[pair] * (1 + 1e-6):
            raise ExtractError(f"{' '.join(sorted(pair))}: {farads * 1e15:.2f} fF inside the varicaps "
                               f"but {total[pair] * 1e15:.2f} fF in the core")

    kept = []
    for name, a, b, farads in wired:
        pair = frozenset((a, b))
        left = farads * (1 - drop[pair] / total[pair]) if pair in drop else farads
        if left > 0:
            kept.append((name, a, b, left))
    return kept, sum(drop.values())


def rebuild(magic_text, schematic_text, inside=None, cell=CELL, reported=TANK):
    """The extracted netlist text and the added capacitance on each of the named nets."""
    magic_ports, devices, capacitors = parse_magic(magic_text)
    ports, npns, varicaps = parse_schematic(schematic_text, cell)
    missing = [port for port in ports if port not in magic_ports]
    if missing:
        raise ExtractError(f"ports not labelled in the layout: {' '.join(missing)}")
    if not capacitors:
        raise ExtractError("Magic's netlist holds no capacitors")

    # npn13G2: the drawn collector and base must match the schematic's
    drawn_npns = [device for device in devices if device[1] == NPN]
    found = {(nets[0], nets[1]) for _, _, nets, _ in drawn_npns}
    for line, nets in npns:
        if (nets[0], nets[1]) not in found:
            raise ExtractError(f"no drawn npn13G2 with collector {nets[0]} and base {nets[1]}: {line}")

    # svaricap: Magic sees small lv_pmos at each end, with the well as bulk
    strays = [device for device in devices if device[1] == STRAY]
    for line, nets in varicaps:
        gate_one, well, gate_two = nets[0], nets[1], nets[2]
        for gate in (gate_one, gate_two):
            if not any(gate in device_nets and device_nets[3] == well for _, _, device_nets, _ in strays):
                raise ExtractError(f"no drawn varicap on {gate} with its well on {well}: {line}")
    if len(strays) != STRAYS_PER_VARICAP * len(varicaps):
        raise ExtractError(f"{len(strays)} varicap end devices for {len(varicaps)} varicaps, "
                           f"{STRAYS_PER_VARICAP} each expected")

    # one PSP instance a device, not one a finger: 34-finger switches otherwise slow every transient
    kept = merge_fingers([device for device in devices if device[1] in KEPT])
    terminals = set(ports)
    for _, _, nets, _ in kept:
        terminals.update(nets)
    for _, nets in npns + varicaps:
        terminals.update(nets)

    # a capacitor to a floating node makes the operating point singular
    wired = [cap for cap in capacitors if cap[1] in terminals and cap[2] in terminals and cap[3] > 0]
    if not wired:
        raise ExtractError("no capacitor of Magic's netlist is wired to a device")
    removed = 0.0
    if inside is not None:
        wired, removed = drop_footprints(wired, varicaps, inside)

    added = {side: defaultdict(float) for side in reported}
    for _, a, b, farads in wired:
        for side, other in ((a, b), (b, a)):
            if side in added:
                added[side][other] += farads

    out = [f"* {cell}, extracted from the drawn layout by layout/extract.py (generated, not hand-written)",
           "* Magic's flat extraction, with the npn13G2 and svaricap instances of the schematic",
           f".subckt {cell} {' '.join(ports)}"]
    out += [line for line, _ in npns + varicaps]
    out += [f"{name} {' '.join(nets)} {model} {' '.join(parameters)}" for name, model, nets, parameters in kept]
    out += [f"{name} {a} {b} {farads:.6g}" for name, a, b, farads in wired]
    out += [".ends", ""]
    return "\n".join(out), added, len(wired), len(capacitors) - len(wired), removed


def print_added(added, nets):
    """One line a net: its added capacitance and the share to each other net, largest first."""
    for side in nets:
        parts = ", ".join(f"{other} {farads * 1e15:.2f}" for other, farads in
                          sorted(added[side].items(), key=lambda item: -item[1]))
        print(f"added on {side}: {sum(added[side].values()) * 1e15:.2f} fF ({parts})")


def run_magic(gds, folder, cell=CELL):
    """Magic's flat netlist of the GDS, with the labels of the cells below the top dropped."""
    import klayout.db as db

    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"{gds} has no cell {cell}")
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    layout.write(str(folder / "flat.gds"))

    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds="flat.gds", cell=cell))
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    netlist = folder / f"{cell}.magic.spice"
    if "EXTRACTION DONE" not in result.stdout or not netlist.exists():
        raise ExtractError(f"Magic did not finish the extraction; see {folder / 'extract.log'}")
    return netlist.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--nets", nargs="+", default=list(TANK), help="nets whose added capacitance is printed")
    parser.add_argument("--gds")
    parser.add_argument("--schematic")
    parser.add_argument("--magic", help="Magic's flat netlist, read in place of running Magic")
    parser.add_argument("--varicap-gds", default="build/layout/svaricap.gds")
    parser.add_argument("--varicap-magic", help="Magic's netlist of a lone varicap, read in place of running Magic")
    parser.add_argument("--work")
    parser.add_argument("--out")
    options = parser.parse_args()
    cell = options.cell
    gds = Path(options.gds or f"build/gds/{cell}.gds")
    work = Path(options.work or f"build/layout/extract_{cell}")
    out = Path(options.out or f"build/extracted/{cell}.spice")
    try:
        if options.magic:
            magic_text = Path(options.magic).read_text()
        else:
            magic_text = run_magic(gds, work, cell)
        schematic_text = Path(options.schematic or f"build/netlist/{cell}.spice").read_text()
        inside = None
        if parse_schematic(schematic_text, cell)[2]:
            if options.varicap_magic:
                varicap_text = Path(options.varicap_magic).read_text()
            else:
                varicap_text = run_magic(Path(options.varicap_gds), work / "varicap", "svaricap")
            inside = footprint(varicap_text)
        text, added, kept, dropped, removed = rebuild(magic_text, schematic_text, inside, cell, options.nets)
    except (ExtractError, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{out}: {kept} wiring capacitors kept, {dropped} to floating nodes or of zero value dropped")
    if inside is not None:
        print(f"inside the varicap footprints, held by the kit's model: {removed * 1e15:.2f} fF taken off")
    print_added(added, options.nets)
    return 0


if __name__ == "__main__":
    sys.exit(main())
