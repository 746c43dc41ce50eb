"""Subcircuit headers of the cells' SPICE schematics."""

from pathlib import Path


class SpiceError(Exception):
    pass


def lines(text):
    """Logical lines: continuations joined, comments and blank lines dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SpiceError(f"line {number} continues nothing")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
            continue
        joined.append((number, stripped.split(";")[0].split("$ ")[0].strip()))
    return joined


def subcircuits(path):
    """{name: [ports]} of every .subckt in the file, which must close each one with .ends."""
    return {name: ports for name, (ports, _) in headers(path).items()}


def headers(path):
    """{name: ([ports], {parameter: default text})} of every .subckt in the file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no schematic at {path}")
    found = {}
    open_name = None
    for number, line in lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_name:
                raise SpiceError(f"{path}:{number}: .subckt inside {open_name}")
            if len(words) < 2:
                raise SpiceError(f"{path}:{number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            if len(set(ports)) != len(ports):
                raise SpiceError(f"{path}:{number}: {words[1]} names a port twice")
            parameters = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            open_name = words[1]
            found[open_name] = (ports, parameters)
        elif keyword == ".ends":
            if not open_name:
                raise SpiceError(f"{path}:{number}: .ends without .subckt")
            if len(words) > 1 and words[1] != open_name:
                raise SpiceError(f"{path}:{number}: .ends {words[1]} closes {open_name}")
            open_name = None
    if open_name:
        raise SpiceError(f"{path}: {open_name} has no .ends")
    return found


def parameters(path, cell):
    """{parameter: default text} on the .subckt line of cell."""
    found = headers(path)
    if cell not in found:
        raise SpiceError(f"{path} has no .subckt {cell}")
    return found[cell][1]


def ports(path, cell):
    """The port order of cell's .subckt in the schematic at path."""
    found = subcircuits(path)
    if cell not in found:
        raise SpiceError(f"{path} has no .subckt {cell}")
    return found[cell]


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def devices(path, cell):
    """[(name, [drain, gate, source, body], model, {parameter: value})] of the MOS devices of cell.

    Fails on a line inside the .subckt that is not a kit MOS instance with w and l, and on an
    internal net that fewer than two device terminals touch.
    """
    path = Path(path)
    pins = ports(path, cell)
    found = []
    inside = False
    for number, line in lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1:2] == [cell]:
            inside = True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            break
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
            raise SpiceError(f"{path}:{number}: '{line}' is not an instance of {' or '.join(MOS_MODELS)}")
        try:
            parameters = dict(word.split("=", 1) for word in words[6:])
        except ValueError:
            raise SpiceError(f"{path}:{number}: unreadable parameter in '{line}'") from None
        missing = [key for key in ("w", "l") if key not in parameters]
        if missing:
            raise SpiceError(f"{path}:{number}: {words[0]} has no {' or '.join(missing)}")
        found.append((words[0], words[1:5], words[5], parameters))
    if not found:
        raise SpiceError(f"{path}: {cell} has no devices")
    names = [name for name, *_ in found]
    if len(set(names)) != len(names):
        raise SpiceError(f"{path}: {cell} names a device twice")
    touches = {}
    for _, nets, _, _ in found:
        for net in nets:
            touches[net] = touches.get(net, 0) + 1
    dangling = sorted(net for net, count in touches.items() if count < 2 and net not in pins)
    if dangling:
        raise SpiceError(f"{path}: net {', '.join(dangling)} of {cell} reaches only one device terminal")
    unused = [pin for pin in pins if pin not in touches]
    if unused:
        raise SpiceError(f"{path}: port {', '.join(unused)} of {cell} reaches no device")
    return found
