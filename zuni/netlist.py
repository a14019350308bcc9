"""Netlist step, writing each cell's CDL from its Hdl21 module."""

import sys
from contextlib import contextmanager
from pathlib import Path

import hdl21 as h
from hdl21.external_module import ExternalModule, ExternalModuleCall

from zuni import cdl

DIRECTIONS = {
    h.PortDir.INPUT: "input",
    h.PortDir.OUTPUT: "output",
    h.PortDir.INOUT: "inout",
    h.PortDir.NONE: "inout",
}


@contextmanager
def recorded_calls():
    # hdl21 fills a size left out of a device call from the kit's defaults (w 0.65, l 0.15),
    # so a forgotten size would pass silently. We record the keywords of every call and check those.
    calls = {}
    original = ExternalModule.__call__

    def call(self, *arguments, **sizes):
        result = original(self, *arguments, **sizes)
        calls[id(result)] = (result, arguments, sizes)
        return result

    ExternalModule.__call__ = call
    try:
        yield calls
    finally:
        ExternalModule.__call__ = original


# vlsirtools 7.0.0 has no CDL netlister (CdlNetlister raises NotImplementedError), and its SPICE
# output writes X instances with every MosParams field, so we walk the elaborated module instead.
def hdl21_cell(path):
    path = Path(path)
    with recorded_calls() as calls:
        namespace = cdl.run_source(path)

    module = namespace.get(path.stem)
    if not isinstance(module, h.Module):
        raise cdl.NetlistError(f"defines no Hdl21 module named {path.stem}")
    if module.name != path.stem:
        raise cdl.NetlistError(f"module {path.stem} is named {module.name}")

    try:
        module = h.elaborate(module)
    except Exception as error:
        raise cdl.NetlistError(str(error).strip()) from None

    for kind in ("instarrays", "instbundles", "bundles"):
        if getattr(module, kind):
            raise cdl.NetlistError(f"{kind} are not supported, only single devices")

    for name, signal in {**module.ports, **module.signals}.items():
        if signal.width != 1:
            raise cdl.NetlistError(f"signals must be one bit wide, and {name} is {signal.width}")

    # Connections are read from the elaborated instances, sizes from the recorded calls.
    devices = []
    used = set()
    for name, instance in module.instances.items():
        call = instance.of
        if not isinstance(call, ExternalModuleCall):
            raise cdl.NetlistError(f"{name} is not a kit device")
        if id(call) not in calls:
            raise cdl.NetlistError(f"device {name} was not made by a call in {path.name}")

        _, arguments, sizes = calls[id(call)]
        if arguments:
            raise cdl.NetlistError(f"device {name}: {cdl.KEYWORD_SIZES}")
        used.add(id(call))

        terminals = tuple(port.name for port in call.module.port_list)
        if terminals != cdl.TERMINALS:
            raise cdl.NetlistError(f"device {name} has terminals {' '.join(terminals)}")

        pins = {}
        for terminal, net in instance.conns.items():
            if not isinstance(net, h.Signal):
                raise cdl.NetlistError(f"device {name} connects {terminal} to something that is not a signal")
            pins[terminal] = net.name
        devices.append(cdl.Device(name, call.module.name, dict(sizes), pins))

    if set(calls) - used:
        raise cdl.NetlistError("a device call is never connected")

    ports = {name: DIRECTIONS[signal.direction] for name, signal in module.ports.items()}
    return cdl.Cell(path.stem, ports, devices)


def netlist(path):
    return cdl.write_cdl(hdl21_cell(path), cdl.source_label(path))


if __name__ == "__main__":
    sys.exit(cdl.main(build=netlist, prog="zuni.netlist"))
