#!/usr/bin/env python3
# ============================================================================
# probe_netlist.py    Loop-break copy of a block netlist
# ============================================================================
"""Writes a copy of one subcircuit in which chosen device terminals are moved
onto new ports, so that a stability bench can open a loop there with a probe.
The block itself keeps no probe."""

import argparse
import re
import sys


class ProbeError(Exception):
    pass


def parse_move(text):
    match = re.fullmatch(r"(\w+):(\d+)=(\w+)", text)
    if not match:
        raise ProbeError(f"move {text!r} is not INSTANCE:TERMINAL=PORT")
    return match.group(1), int(match.group(2)), match.group(3)


FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


def probe_copy(netlist, subckt, new_name, moves, expose=(), gates=()):
    """gates holds (net, port) pairs: every transistor whose gate is net, but
    for diodes, moves its gate to port, which breaks a loop that closes
    through a shared line."""
    lines = netlist.splitlines()
    header = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == subckt:
            if header is not None:
                raise ProbeError(f"subcircuit {subckt} is defined twice")
            header = index
    if header is None:
        raise ProbeError(f"no subcircuit {subckt}")

    ports = lines[header].split()[2:]
    new_ports = []
    pending = {instance: (terminal, port) for instance, terminal, port in moves}
    if len(pending) != len(moves):
        raise ProbeError("an instance is moved twice")
    for net in expose:
        if net in ports or net in new_ports:
            raise ProbeError(f"net {net} is already a port")
        new_ports.append(net)
    gate_moves = dict(gates)
    if len(gate_moves) != len(gates):
        raise ProbeError("a gate net is moved twice")
    gate_counts = {net: 0 for net in gate_moves}
    moved_to = {port for _, port in pending.values()} | set(gate_moves.values())
    for port in sorted(moved_to):
        if port in ports or port in new_ports:
            raise ProbeError(f"port {port} already exists")
    new_ports.extend(port for port in dict.fromkeys(
        [port for _, _, port in moves] + list(gate_moves.values())) if port not in new_ports)
    body_nets = set()
    output = list(lines)
    output[header] = " ".join([".subckt", new_name] + ports)

    index = header + 1
    while index < len(lines) and not lines[index].lower().startswith(".ends"):
        fields = lines[index].split()
        if fields and not fields[0].startswith(("*", "+", ".")):
            body_nets.update(field for field in fields[1:] if "=" not in field)
        if fields and fields[0] in pending:
            terminal, port = pending.pop(fields[0])
            # nodes come before the model or subcircuit name and the parameters
            nodes = [field for field in fields[1:] if "=" not in field][:-1]
            if terminal < 1 or terminal > len(nodes):
                raise ProbeError(f"{fields[0]} has no terminal {terminal}")
            fields[terminal] = port
            output[index] = " ".join(fields)
        elif fields and len(fields) > 2 and fields[0][0] in "xX" and fields[2] in gate_moves:
            # a diode on the line stays whole, as the side that drives it
            if fields[1] != fields[2] and any(FET.match(field) for field in fields[1:] if "=" not in field):
                gate_counts[fields[2]] += 1
                fields[2] = gate_moves[fields[2]]
                output[index] = " ".join(fields)
        index += 1
    if index == len(lines):
        raise ProbeError(f"subcircuit {subckt} has no .ends")
    if pending:
        raise ProbeError(f"instances not found: {', '.join(sorted(pending))}")
    for net, count in gate_counts.items():
        if count == 0:
            raise ProbeError(f"no transistor gate on net {net}")
    for net in expose:
        if net not in body_nets:
            raise ProbeError(f"net {net} is not in {subckt}")

    output[header] += " " + " ".join(new_ports)
    body = output[header:index + 1]
    return "\n".join(body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("subckt")
    parser.add_argument("new_name")
    parser.add_argument("output")
    parser.add_argument("moves", nargs="*", help="INSTANCE:TERMINAL=PORT, terminal 1 is the first node")
    parser.add_argument("--expose", action="append", default=[], help="internal net to add as a port")
    parser.add_argument("--gates", action="append", default=[], help="NET=PORT, every transistor gate on NET")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        gates = []
        for item in args.gates:
            match = re.fullmatch(r"(\w+)=(\w+)", item)
            if not match:
                raise ProbeError(f"gate move {item!r} is not NET=PORT")
            gates.append((match.group(1), match.group(2)))
        if not args.moves and not gates:
            raise ProbeError("nothing to move")
        copy = probe_copy(text, args.subckt, args.new_name,
                          [parse_move(move) for move in args.moves], args.expose, gates)
        with open(args.output, "w") as handle:
            handle.write(f"* Generated by scripts/probe_netlist.py from {args.netlist}\n")
            handle.write(copy)
    except (OSError, ProbeError) as error:
        print(f"probe_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
