import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
VERILOG_WORDS = {"input", "output", "inout", "wire", "reg", "logic", "signed", "unsigned", "supply0", "supply1"}


class PortError(Exception):
    pass


def read_text(path, root):
    try:
        return (root / path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PortError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")


def checked(ports, where):
    if not ports:
        raise PortError(f"{where} has no ports")
    for port in ports:
        if not NAME.match(port):
            raise PortError(f"{where} has a garbled port '{port}'")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise PortError(f"{where} names {' '.join(repeated)} more than once")
    return ports


# REGISTRY
# elv_cells --list prints a line a cell: its name, LEF class and pins as NAME:DIRECTION:USE.

def registry(elv_cells):
    try:
        result = subprocess.run([elv_cells, "--list"], capture_output=True, text=True, check=False)
    except OSError as error:
        raise PortError(f"cannot run {elv_cells}: {error.strerror}")
    if result.returncode != 0:
        raise PortError(f"{elv_cells} --list exited {result.returncode}: {result.stderr.strip()}")
    cells = {}
    for number, line in enumerate(result.stdout.splitlines(), 1):
        fields = line.split()
        pins = [field.split(":") for field in fields[2:]]
        if len(fields) < 3 or any(len(pin) != 3 for pin in pins) or fields[0] in cells:
            raise PortError(f"{elv_cells} --list line {number} is garbled: '{line}'")
        cells[fields[0]] = {name: use for name, _, use in pins}
    if not cells:
        raise PortError(f"{elv_cells} --list names no cell")
    return cells


# CDL
def cdl_ports(path, cell, root):
    lines = []
    for number, line in enumerate(read_text(path, root).splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise PortError(f"{path}:{number}: a continuation line with nothing to continue")
            lines[-1][1].extend(line[1:].split())
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line.split()))
    headers = [(number, fields) for number, fields in lines
               if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell]
    if not headers:
        raise PortError(f"{path} has no .SUBCKT {cell}")
    if len(headers) > 1:
        raise PortError(f"{path} has .SUBCKT {cell} on lines {headers[0][0]} and {headers[1][0]}")
    number, fields = headers[0]
    ports = []
    for field in fields[2:]:
        if "=" in field:
            break
        ports.append(field)
    return checked(ports, f"{path}:{number}: .SUBCKT {cell}")


# VERILOG
def verilog_ports(path, cell, root):
    text = re.sub(r"/\*.*?\*/", " ", read_text(path, root), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    starts = [match.end() for match in re.finditer(rf"\bmodule\s+{re.escape(cell)}\b", text)]
    if not starts:
        raise PortError(f"{path} has no module {cell}")
    if len(starts) > 1:
        raise PortError(f"{path} has module {cell} more than once")

    header = f"{path}: module {cell}"
    rest = text[starts[0]:].lstrip()
    if rest.startswith("#"):
        rest = rest[1:].lstrip()
        if not rest.startswith("("):
            raise PortError(f"{header} has a garbled parameter list")
        rest = rest[closing(rest, header) + 1:].lstrip()
    if not rest.startswith("("):
        raise PortError(f"{header} has no port list")
    end = closing(rest, header)
    if not rest[end + 1:].lstrip().startswith(";"):
        raise PortError(f"{header} has no ';' after its port list")

    ports = []
    for item in rest[1:end].split(","):
        words = [word for word in re.sub(r"\[[^\]]*\]", " ", item).split() if word not in VERILOG_WORDS]
        if len(words) != 1:
            raise PortError(f"{header} has a garbled port '{item.strip()}'")
        ports.append(words[0])
    return checked(ports, header)


def closing(text, where):
    depth = 0
    for index, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0:
            return index
    raise PortError(f"{where} has an unclosed '('")


# SIGNOFF CONFIGURATION
def toml_ports(path, cell, root):
    try:
        with open(root / path, "rb") as file:
            configuration = tomllib.load(file)
    except OSError as error:
        raise PortError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise PortError(f"{path} is garbled: {error}")
    cells = configuration.get("cell", [])
    if not isinstance(cells, list) or not all(isinstance(entry, dict) for entry in cells):
        raise PortError(f"{path}: cell is not a list of [[cell]] tables")
    entries = [entry for entry in cells if entry.get("name") == cell]
    if len(entries) != 1:
        raise PortError(f"{path} has {len(entries)} [[cell]] entries named {cell}, expected 1")
    ports = entries[0].get("ports")
    if not isinstance(ports, str):
        raise PortError(f"{path}: [[cell]] {cell} has no ports string")
    return checked(ports.split(), f"{path}: [[cell]] {cell}")


# AGREEMENT
# The Verilog models leave out the supplies, so it is compared with the configuration's order less
# those POWER and GROUND pins of the registry that it does not name.

def differences(cell, pins, sources):
    (toml_name, toml), (cdl_name, cdl), (verilog_name, verilog) = sources
    found = []
    if cdl != toml:
        found.append(f"{cell}: {cdl_name} has {' '.join(cdl)}, {toml_name} has {' '.join(toml)}")
    expected = [port for port in toml if pins.get(port) not in ("POWER", "GROUND") or port in verilog]
    if verilog != expected:
        found.append(f"{cell}: {verilog_name} has {' '.join(verilog)}, {toml_name} has {' '.join(expected)}")
    if set(pins) != set(toml):
        found.append(f"{cell}: the registry's pins are {' '.join(sorted(pins))}, {toml_name} has "
                     f"{' '.join(sorted(toml))}")
    return found


def check(options):
    root = Path(options.root)
    cells = registry(options.cells)
    names = options.cell or list(cells)
    problems = [f"{name} is not in the registry" for name in names if name not in cells]
    for name in names:
        if name not in cells:
            continue
        paths = [pattern.format(cell=name) for pattern in (options.toml, options.cdl, options.verilog)]
        try:
            orders = [reader(path, name, root) for reader, path in zip((toml_ports, cdl_ports, verilog_ports), paths)]
        except PortError as error:
            problems.append(f"{name}: {error}")
            continue
        problems += differences(name, cells[name], list(zip(paths, orders)))
    return names, problems


def main(argv):
    parser = argparse.ArgumentParser(prog="port_order.py")
    parser.add_argument("--cells", required=True, help="the elv_cells program, whose registry names the cells")
    parser.add_argument("--root", default=".", help="the project, against which the paths below are taken")
    parser.add_argument("--cdl", default="netlists/{cell}.cdl")
    parser.add_argument("--verilog", default="verilog/{cell}.v")
    parser.add_argument("--toml", default="signoff/elvimo.toml")
    parser.add_argument("--cell", action="append", help="check only this registry cell")
    parser.add_argument("--expect-failure", metavar="TEXT",
                        help="pass only if the check fails with a message that contains TEXT")
    options = parser.parse_args(argv[1:])

    try:
        names, problems = check(options)
    except PortError as error:
        names, problems = [], [str(error)]
    for problem in problems:
        print(f"port_order.py: {problem}", file=sys.stderr)

    if options.expect_failure is None:
        if not problems:
            print(f"port order agrees for {' '.join(names)}")
        return 1 if problems else 0
    if any(options.expect_failure in problem for problem in problems):
        print(f"failed as expected: {options.expect_failure}")
        return 0
    print(f"port_order.py: expected a failure that says '{options.expect_failure}'", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
