"""Checks the power intent of a design by its nets: kit cells, control pins and output ports."""

import argparse
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from orc import files
from orc import openroad

ROOT = Path(__file__).resolve().parent.parent
CELLS_CONFIG = ROOT / "signoff" / "cells.toml"

# our cells' output pins whose nets stay powered in sleep, and those clamped by ISO
ALWAYS_ON_OUTPUTS = {"aon_buf_x2": {"X"}}
ISOLATED_OUTPUTS = {"iso_and_x1": {"Y"}}
REQUIRED = ("aon_buf_x2", "iso_and_x1")
ALWAYS_ON_PORTS = ("sleep", "iso", "ret_n")

# input pin of each always-on buffer
BUFFER_INPUTS = {"aon_buf_x2": "A"}

# control pins of our cells, each driven by one always-on buffer whose input is on this port
CONTROL_PINS = {("iso_and_x1", "ISO"): "iso"}

DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU"}
SIGNAL_TYPES = {"SIGNAL", "CLOCK", "ANALOG", "RESET", "SCAN", "TIEOFF"}
SUPPLY_TYPES = {"POWER", "GROUND"}

# Writes instances, ports, nets and the instance pins on each net of the loaded block.
DUMP_TCL = """\
set block [ord::get_db_block]
if {$block eq "NULL"} { error "the database holds no design" }
set out [open $dump_path w]
foreach inst [$block getInsts] {
    puts $out "inst [$inst getName] [[$inst getMaster] getName]"
}
foreach bterm [$block getBTerms] {
    set net [$bterm getNet]
    set net_name [expr {$net eq "NULL" ? "-" : [$net getName]}]
    puts $out "port [$bterm getName] [$bterm getIoType] $net_name"
}
foreach net [$block getNets] {
    set name [$net getName]
    puts $out "net $name [$net getSigType]"
    foreach iterm [$net getITerms] {
        set inst [$iterm getInst]
        puts $out "pin $name [$inst getName] [[$inst getMaster] getName] [[$iterm getMTerm] getName] [$iterm getIoType]"
    }
}
puts $out "end"
close $out
"""

NETLIST_TCL = """\
foreach lef $lefs { read_lef $lef }
read_verilog $netlist
link_design $top
"""


class AlwaysOnError(Exception):
    """A design or dump that can't be judged."""


@dataclass
class Design:
    instances: dict = field(default_factory=dict)   # name -> master
    ports: dict = field(default_factory=dict)       # name -> (direction, net or None)
    nets: dict = field(default_factory=dict)        # name -> signal type
    pins: list = field(default_factory=list)        # (net, instance, master, pin, direction)


@dataclass
class Result:
    design: Design
    judged: dict          # net -> what it is
    controls: list        # (instance, master, pin, port)
    outputs: list         # output port names traced
    problems: list


def parse(text, where="dump"):
    design = Design()
    for number, words, line in openroad.records(text, where, AlwaysOnError):
        kind = words[0]
        if kind == "inst" and len(words) == 3 and words[1] not in design.instances:
            design.instances[words[1]] = words[2]
        elif kind == "port" and len(words) == 4 and words[2] in DIRECTIONS and words[1] not in design.ports:
            design.ports[words[1]] = (words[2], None if words[3] == "-" else words[3])
        elif kind == "net" and len(words) == 3 and words[2] in SIGNAL_TYPES | SUPPLY_TYPES \
                and words[1] not in design.nets:
            design.nets[words[1]] = words[2]
        elif kind == "pin" and len(words) == 6 and words[5] in DIRECTIONS:
            design.pins.append(tuple(words[1:]))
        else:
            raise AlwaysOnError(f"{where}:{number}: can't read {line.strip()!r}")

    # cross references
    for name, (_direction, net) in design.ports.items():
        if net is not None and net not in design.nets:
            raise AlwaysOnError(f"{where}: port {name} is on net {net}, which has no net line")
    connected = Counter((instance, pin) for _net, instance, _master, pin, _direction in design.pins)
    if twice := [f"{instance}/{pin}" for (instance, pin), count in connected.items() if count > 1]:
        raise AlwaysOnError(f"{where}: pin {twice[0]} is on more than one net")
    for net, instance, master, pin, _direction in design.pins:
        if net not in design.nets:
            raise AlwaysOnError(f"{where}: pin {instance}/{pin} is on net {net}, which has no net line")
        if design.instances.get(instance) != master:
            raise AlwaysOnError(f"{where}: pin {instance}/{pin} names master {master}, "
                                f"but the instance line gives {design.instances.get(instance, 'none')}")
    return design


def found(design):
    counts = Counter(design.instances.values())
    listed = ", ".join(f"{count} {master}" for master, count in sorted(counts.items()))
    return f"found {listed}" if listed else "found no instances"


def judged_nets(design, ours, always_on=ALWAYS_ON_PORTS):
    """Every always-on and isolated output net, with what makes it one."""
    for master in REQUIRED:
        if master not in ours:
            raise AlwaysOnError(f"{master} is not among our cells ({' '.join(sorted(ours)) or 'none'})")

    # always-on ports
    reasons = {}
    for port in always_on:
        if port not in design.ports:
            raise AlwaysOnError(f"always-on port {port} is not in the design "
                                f"(ports: {' '.join(sorted(design.ports)) or 'none'})")
        net = design.ports[port][1]
        if net is None:
            raise AlwaysOnError(f"always-on port {port} is on no net")
        reasons.setdefault(net, set()).add("always-on")

    # our cells' outputs
    masters = set(design.instances.values())
    for master in REQUIRED:
        if master not in masters:
            raise AlwaysOnError(f"no {master} in the design, so its nets can't be judged; {found(design)}")
    seen = Counter()
    for net, _instance, master, pin, _direction in design.pins:
        for table, reason in ((ALWAYS_ON_OUTPUTS, "always-on"), (ISOLATED_OUTPUTS, "isolated output")):
            if pin in table.get(master, ()):
                reasons.setdefault(net, set()).add(reason)
                seen[master] += 1
    for master in REQUIRED:
        if not seen[master]:
            pins = " or ".join(sorted((ALWAYS_ON_OUTPUTS | ISOLATED_OUTPUTS)[master]))
            raise AlwaysOnError(f"no {master} has its {pins} on a net")

    for net in reasons:
        if design.nets[net] in SUPPLY_TYPES:
            raise AlwaysOnError(f"net {net} is a {design.nets[net].lower()} net, "
                                f"so it can't be judged as an {' and '.join(sorted(reasons[net]))} net")
    return {net: " and ".join(sorted(reason)) for net, reason in reasons.items()}


def control_pins(design):
    """Every control pin of an instance in the design, with the always-on port it must follow."""
    controls = []
    for instance, master in sorted(design.instances.items()):
        for (control_master, pin), port in sorted(CONTROL_PINS.items()):
            if master == control_master:
                controls.append((instance, master, pin, port))
    for port in sorted({port for *_rest, port in controls}):
        if design.ports.get(port, (None, None))[1] is None:
            raise AlwaysOnError(f"port {port} is not in the design or on no net, "
                                f"so the control pins that follow it can't be judged")
    return controls


def output_ports(design, unisolated=()):
    """Every output port that must be driven by an isolation cell, leaving out the exempt ones."""
    outputs = sorted(name for name, (direction, _net) in design.ports.items() if direction == "OUTPUT")
    if not outputs:
        raise AlwaysOnError("the design has no output ports")
    for name in unisolated:
        if name not in outputs:
            raise AlwaysOnError(f"unisolated port {name} is not an output port of the design "
                                f"(output ports: {' '.join(outputs)})")
    return [name for name in outputs if name not in unisolated]


def drivers(design):
    """Net -> the ports and instance pins that can drive it."""
    driving = {}
    for name, (direction, net) in design.ports.items():
        if net is not None and direction in ("INPUT", "INOUT"):
            driving.setdefault(net, []).append((None, name, None))
    for net, instance, master, pin, direction in design.pins:
        if direction in ("OUTPUT", "INOUT"):
            driving.setdefault(net, []).append((instance, master, pin))
    return driving


def traced(design, unisolated=()):
    """Problems, one line for each control pin and each output port not driven as it must be."""
    driving = drivers(design)
    placed = {(instance, pin): net for net, instance, _master, pin, _direction in design.pins}

    def driven_by(net):
        if design.nets[net] in SUPPLY_TYPES:
            return f"is a {design.nets[net].lower()} net"
        names = []
        for instance, master, pin in driving.get(net, []):
            if instance is None:
                names.append(f"port {master}")
            elif master in BUFFER_INPUTS:
                source = placed.get((instance, BUFFER_INPUTS[master]))
                names.append(f"{instance} ({master}) pin {pin} with {BUFFER_INPUTS[master]} "
                             f"{'on net ' + source if source else 'on no net'}")
            else:
                names.append(f"{instance} ({master}) pin {pin}")
        return f"is driven by {', '.join(names) or 'nothing'}"

    # control pins
    problems = []
    buffers = " or ".join(f"{master} {pin}" for master, pins in sorted(ALWAYS_ON_OUTPUTS.items())
                          for pin in sorted(pins))
    for instance, master, pin, port in control_pins(design):
        where = f"control pin {instance} ({master}) {pin}"
        net = placed.get((instance, pin))
        if net is None:
            problems.append(f"{where} is on no net")
            continue
        driving_net = driving.get(net, [])
        if len(driving_net) == 1:
            buffer, buffer_master, buffer_pin = driving_net[0]
            if buffer_pin in ALWAYS_ON_OUTPUTS.get(buffer_master, ()) \
                    and placed.get((buffer, BUFFER_INPUTS.get(buffer_master))) == design.ports[port][1]:
                continue
        problems.append(f"{where}: net {net} {driven_by(net)}; it must be driven by one {buffers} alone, "
                        f"whose input is on port {port}")

    # output ports
    clamps = " or ".join(f"{master} {pin}" for master, pins in sorted(ISOLATED_OUTPUTS.items())
                         for pin in sorted(pins))
    for name in output_ports(design, unisolated):
        net = design.ports[name][1]
        if net is None:
            problems.append(f"output port {name} is on no net")
            continue
        driving_net = driving.get(net, [])
        if len(driving_net) == 1 and driving_net[0][2] in ISOLATED_OUTPUTS.get(driving_net[0][1], ()):
            continue
        problems.append(f"output port {name}: net {net} {driven_by(net)}; it must be driven by one {clamps} alone")
    return problems


def judge(design, ours, always_on=ALWAYS_ON_PORTS, unisolated=()):
    """Problems, one line for each kit cell pin on a judged net and each control pin or output port
    not driven as it must be."""
    judged = judged_nets(design, ours, always_on)
    problems = traced(design, unisolated)
    for net, instance, master, pin, direction in design.pins:
        if net in judged and master not in ours:
            problems.append(f"{judged[net]} net {net}: kit cell {instance} ({master}) has pin {pin} "
                            f"({direction.lower()}) on it")
    return sorted(problems)


def our_cells(path=CELLS_CONFIG):
    try:
        cells = files.read_toml(path, "library configuration").get("library", {}).get("cells")
    except files.FileError as error:
        raise AlwaysOnError(str(error)) from None
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise AlwaysOnError(f"{path}: no [library] cells list")
    return set(cells)


def default_lefs(path=CELLS_CONFIG):
    """The kit's technology and cell LEF, then ours as the library configuration lists them."""
    try:
        kit = files.kit() / "libs.ref" / "sg13g2_stdcell" / "lef"
        patterns = files.read_toml(path, "library configuration").get("library", {}).get("lef", [])
    except files.FileError as error:
        raise AlwaysOnError(str(error)) from None
    lefs = [kit / "sg13g2_tech.lef", kit / "sg13g2_stdcell.lef"]
    for pattern in patterns:
        for cell in sorted(our_cells(path)):
            lef = ROOT / pattern.format(cell=cell)
            if lef not in lefs:
                lefs.append(lef)
    return lefs


def dump(design, out, top=None, lefs=()):
    """Runs openroad on a database, or on a netlist when TOP is given, and returns the dump."""
    design = Path(design)
    if not top:
        return openroad.dump_db(design, out, DUMP_TCL, AlwaysOnError)
    if not design.is_file():
        raise AlwaysOnError(f"{design}: netlist not found")
    for lef in lefs:
        if not Path(lef).is_file():
            raise AlwaysOnError(f"{lef}: LEF file not found")
    load = (f"set lefs {{{' '.join('{' + str(Path(lef).resolve()) + '}' for lef in lefs)}}}\n"
            f"set netlist {{{design.resolve()}}}\nset top {{{top}}}\n" + NETLIST_TCL)
    return openroad.run_dump(load, DUMP_TCL, design, out, AlwaysOnError)


def check(design, ours=None, always_on=ALWAYS_ON_PORTS, top=None, lefs=None, work=None, unisolated=()):
    """Judges a database, or a Verilog netlist linked as TOP over the LEF files."""
    ours = set(ours) if ours else our_cells()
    if top and lefs is None:
        lefs = default_lefs()
    with tempfile.TemporaryDirectory(dir=work) as folder:
        text = dump(design, Path(folder) / "always_on.txt", top, lefs or ())
    parsed = parse(text, str(design))
    problems = judge(parsed, ours, always_on, unisolated)
    return Result(parsed, judged_nets(parsed, ours, always_on), control_pins(parsed),
                  output_ports(parsed, unisolated), problems)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orc.always_on", description=__doc__)
    parser.add_argument("design", help="an OpenROAD database, or a Verilog netlist with --top")
    parser.add_argument("--top", help="read DESIGN as a Verilog netlist and link this module")
    parser.add_argument("--lef", nargs="+", help="LEF files for a netlist, by default the kit's and ours")
    parser.add_argument("--always-on", nargs="+", default=list(ALWAYS_ON_PORTS), metavar="PORT",
                        help=f"always-on ports (default: {' '.join(ALWAYS_ON_PORTS)})")
    parser.add_argument("--ours", nargs="+", metavar="MASTER",
                        help="our cells, by default the [library] cells of the library configuration")
    parser.add_argument("--unisolated", nargs="+", default=[], metavar="PORT",
                        help="output ports that need no iso_and_x1 (default: none)")
    parser.add_argument("--report", help="also write the verdict here")
    args = parser.parse_args(argv)
    if args.lef and not args.top:
        parser.error("--lef needs --top, because LEF files are read only with a netlist")
    try:
        result = check(args.design, args.ours, args.always_on, args.top, args.lef, unisolated=args.unisolated)
    except AlwaysOnError as error:
        print(f"always_on: {error}", file=sys.stderr)
        return 1

    instances = {instance for net, instance, *_rest in result.design.pins if net in result.judged}
    verdict = "FAIL" if result.problems else "PASS"
    exempt = f", {len(args.unisolated)} exempt ({' '.join(args.unisolated)})" if args.unisolated else ""
    text = "\n".join(result.problems + [f"always_on: {verdict}: {len(result.judged)} nets judged, "
                                        f"{len(instances)} instances on them, "
                                        f"{len(result.controls)} control pins and "
                                        f"{len(result.outputs)} output ports traced{exempt}, "
                                        f"{len(result.problems)} problems"]) + "\n"
    print(text, end="")
    if args.report:
        files.write(args.report, text)
    return 1 if result.problems else 0


if __name__ == "__main__":
    sys.exit(main())
