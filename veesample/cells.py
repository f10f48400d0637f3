import re


class CellError(ValueError):
    """A cell that a bench needs and the netlist does not hold as expected."""


def ports(text, cell):
    """Port names of subcircuit cell in a netlist text."""
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n$;]*)", text)
    if len(found) != 1:
        raise CellError(f"the netlist holds {len(found)} definitions of {cell}")
    names = found[0].split()
    if not names or any("=" in name for name in names):
        raise CellError(f"{cell} has no plain port list")
    return names


def instance(name, cell, text, nets):
    """An X line of cell with each port tied to nets[port]; a port missing from nets fails."""
    names = ports(text, cell)
    missing = [port for port in names if port not in nets]
    if missing:
        raise CellError(f"{cell}: no net given for {', '.join(missing)}")
    return f"X{name} " + " ".join(nets[port] for port in names) + f" {cell}"


def resistor(text, cell, device):
    """Value in ohms at rscale = 1 of a resistor written as {Rk*rscale} in cell."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text)
    if not body:
        raise CellError(f"no subcircuit {cell}")
    found = re.findall(rf"(?im)^{re.escape(device)}\s+\S+\s+\S+\s+\{{([0-9.]+)(k?)\*rscale\}}", body[0])
    if len(found) != 1:
        raise CellError(f"{cell} has no resistor {device} written as {{value*rscale}}")
    value, kilo = found[0]
    return float(value) * (1e3 if kilo else 1)
