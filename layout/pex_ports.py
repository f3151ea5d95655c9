import re
import sys
from pathlib import Path


class PortError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt_ports(lines, cell):
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            return tokens[2:]
    raise PortError(f"no .subckt {cell}")


def plain(name):
    return re.sub(r"[/\[\]]", "_", name)


def reorder(extracted_text, schematic_text, cell):
    lines = logical_lines(extracted_text)
    drawn = subckt_ports(lines, cell)
    wanted = subckt_ports(logical_lines(schematic_text), cell)
    missing = [port for port in wanted if port not in drawn]
    if missing:
        raise PortError(f"the layout labels no port {', '.join(missing)}")

    result = []
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            result.append(" ".join([".subckt", cell] + wanted))
        elif tokens and tokens[0][0].lower() in "xcrdm":
            result.append(" ".join(plain(token) if "=" not in token else token for token in tokens))
        else:
            result.append(line)
    return "\n".join(result) + "\n"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 4:
        print("usage: pex_ports.py EXTRACTED SCHEMATIC CELL OUTPUT", file=sys.stderr)
        return 2
    extracted, schematic, cell, output = arguments
    try:
        text = reorder(Path(extracted).read_text(), Path(schematic).read_text(), cell)
    except (OSError, PortError) as error:
        print(f"pex_ports.py: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
