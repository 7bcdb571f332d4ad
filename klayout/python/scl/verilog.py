# Verilog models of the SCL cells from their Liberty
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

GENERATOR = "scl.verilog"

# Take each path delay from the table entry at this load and input slew. A chain of scl_buf_1 gates,
# each driving 10 fF, sees input transitions of about 200 to 400 ns, so 300 ns stands for them.
SPECIFY_LOAD_FF = 10.0
SPECIFY_SLEW_NS = 300.0


class VerilogError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    at, found = 0, []
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip():
                raise VerilogError(f"unreadable Liberty near {text[at:at + 40]!r}")
            break
        at = match.end()
        quoted, mark, word = match.groups()
        if quoted is not None:
            found.append(("text", quoted[1:-1]))
        elif mark:
            found.append(("mark", mark))
        elif word:
            found.append(("text", word))
    return found


def parse_liberty(text):
    """The library group of a Liberty text"""
    items, at = tokens(text), 0

    def expect(mark):
        nonlocal at
        if at >= len(items) or items[at] != ("mark", mark):
            near = items[at][1] if at < len(items) else "the end"
            raise VerilogError(f"Liberty expects {mark!r} at {near!r}")
        at += 1

    def body(group):
        nonlocal at
        while at < len(items) and items[at] != ("mark", "}"):
            kind, name = items[at]
            if kind != "text":
                raise VerilogError(f"Liberty has {name!r} where a name belongs")
            at += 1
            if at < len(items) and items[at] == ("mark", ":"):
                at += 1
                words = []
                while at < len(items) and items[at] != ("mark", ";"):
                    words.append(items[at][1])
                    at += 1
                expect(";")
                group.attributes[name] = " ".join(words)
            else:
                expect("(")
                args = []
                while at < len(items) and items[at] != ("mark", ")"):
                    if items[at] != ("mark", ","):
                        args.append(items[at][1])
                    at += 1
                expect(")")
                if at < len(items) and items[at] == ("mark", "{"):
                    at += 1
                    child = Group(name, args)
                    body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    if at < len(items) and items[at] == ("mark", ";"):
                        at += 1
                    group.attributes.setdefault(name, args)

    top = Group("", [])
    body(top)
    if at != len(items):
        raise VerilogError("Liberty has a '}' too many")
    libraries = top.all("library")
    if len(libraries) != 1 or len(top.groups) != 1:
        raise VerilogError("the file must hold exactly one library group")
    return libraries[0]


def numbers(text, what):
    try:
        values = [float(word) for word in re.split(r"[,\s]+", str(text).strip()) if word]
    except ValueError:
        raise VerilogError(f"{what} holds a value that is not a number: {text!r}") from None
    if not values:
        raise VerilogError(f"{what} is empty")
    return values


def table_entry(group, template, what):
    """The value of a delay table at the specify load and slew"""
    slews = numbers((group.attributes.get("index_1") or template.attributes.get("index_1") or [""])[0], f"{what} index_1")
    loads = numbers((group.attributes.get("index_2") or template.attributes.get("index_2") or [""])[0], f"{what} index_2")
    rows = [numbers(row, f"{what} values") for row in group.attributes.get("values", [])]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise VerilogError(f"{what} is not a {len(slews)} by {len(loads)} table")
    if template.attributes.get("variable_1") != "input_net_transition" or template.attributes.get("variable_2") != "total_output_net_capacitance":
        raise VerilogError(f"{what} uses a template whose axes are not input_net_transition and total_output_net_capacitance")
    if SPECIFY_SLEW_NS not in slews or SPECIFY_LOAD_FF not in loads:
        raise VerilogError(f"{what} has no entry at slew {SPECIFY_SLEW_NS:g} ns and load {SPECIFY_LOAD_FF:g} fF")
    return rows[slews.index(SPECIFY_SLEW_NS)][loads.index(SPECIFY_LOAD_FF)]


def expression(function, pins):
    """A Verilog expression for a Liberty function of ! & | ^ and parentheses, or the constant 0 or 1"""
    if function.strip() in ("0", "1"):
        return f"1'b{function.strip()}"
    words = re.findall(r"\s*([A-Za-z_]\w*|[!&|^()]|\S)", function)
    for word in words:
        if re.fullmatch(r"[A-Za-z_]\w*", word) and word not in pins:
            raise VerilogError(f"the function {function!r} names {word}, which is no input")
        if not re.fullmatch(r"[A-Za-z_]\w*|[!&|^()]", word):
            raise VerilogError(f"the function {function!r} holds {word!r}, which this writer does not translate")
    return " ".join(words).replace("!", "~").replace("~ ", "~").replace("( ", "(").replace(" )", ")")


def check_units(library):
    if library.attributes.get("time_unit") != "1ns":
        raise VerilogError(f"the library's time_unit is {library.attributes.get('time_unit')!r}, not 1ns")
    if library.attributes.get("capacitive_load_unit") != ["1", "ff"]:
        raise VerilogError(f"the library's capacitive_load_unit is {library.attributes.get('capacitive_load_unit')}, not (1, ff)")


def module(cell, library, source):
    templates = {group.args[0]: group for group in library.all("lu_table_template") if group.args}
    pins = [(pin.args[0], pin) for pin in cell.all("pin")]
    supplies = [pin.args[0] for pin in cell.all("pg_pin")]
    directions = {name: pin.attributes.get("direction") for name, pin in pins}
    for name, direction in directions.items():
        if direction not in ("input", "output", "inout"):
            raise VerilogError(f"{cell.args[0]} pin {name} has the direction {direction!r}")
    inputs = [name for name, direction in directions.items() if direction == "input"]
    ports = ", ".join(name for name, _ in pins)
    # Write whole picoseconds, since Yosys reads specify delays as integers
    lines = ["`timescale 1ps/1ps", "`celldefine", f"module {cell.args[0]} ("]
    if supplies:
        lines += [f"    {ports}" if ports else "", "`ifdef USE_POWER_PINS", f"    {', ' if ports else ''}{', '.join(supplies)}", "`endif", ");"]
    else:
        lines += [f"    {ports}", ");"]
    lines = [line for line in lines if line != ""]
    for name, pin in pins:
        lines.append(f"    {directions[name]} {name};")
    if supplies:
        lines += ["`ifdef USE_POWER_PINS", *(f"    inout {name};" for name in supplies), "`endif"]
    paths = []
    for name, pin in pins:
        if directions[name] != "output":
            continue
        if "function" not in pin.attributes:
            raise VerilogError(f"{cell.args[0]} output {name} has no function")
        lines.append(f"    assign {name} = {expression(pin.attributes['function'], inputs)};")
        for timing in pin.all("timing"):
            related = timing.attributes.get("related_pin", "")
            sense = timing.attributes.get("timing_sense")
            polarity = {"positive_unate": "+", "negative_unate": "-"}.get(sense)
            if related not in inputs or polarity is None:
                raise VerilogError(f"{cell.args[0]} {name} has an arc from {related!r} with the sense {sense!r}")
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.all(kind)
                if len(tables) != 1 or not tables[0].args or tables[0].args[0] not in templates:
                    raise VerilogError(f"{cell.args[0]} {related} to {name} has no {kind} table of a known template")
                delays.append(table_entry(tables[0], templates[tables[0].args[0]], f"{cell.args[0]} {related} to {name} {kind}"))
            if min(delays) <= 0:
                raise VerilogError(f"{cell.args[0]} {related} to {name} has a delay of {min(delays):g} ns, which Verilog cannot take")
            picoseconds = [round(delay * 1000) for delay in delays]
            paths.append(f"        ({related} => {name}) = ({picoseconds[0]}, {picoseconds[1]});")
    if paths:
        lines += ["    specify", *paths, "    endspecify"]
    return [f"// Generated by {GENERATOR} from {source}. Do not edit.",
            f"// Path delays are the Liberty entries at input slew {SPECIFY_SLEW_NS:g} ns and load {SPECIFY_LOAD_FF:g} fF, as (rise, fall) in ps.",
            *lines, "endmodule", "`endcelldefine", ""]


def write_models(lib_path, out, log=print):
    """verilog/CELL.v for every cell of a Liberty file"""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise VerilogError(f"no Liberty at {lib_path}")
    library = parse_liberty(lib_path.read_text(errors="replace"))
    check_units(library)
    cells = library.all("cell")
    if not cells:
        raise VerilogError(f"{lib_path} holds no cell")
    source = f"{lib_path} ({library.args[0] if library.args else 'unnamed'})"
    texts = {cell.args[0]: "\n".join(module(cell, library, source)) for cell in cells}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out / f"{name}.v"
        path.write_text(text)
        log(f"{GENERATOR}: wrote {path}")
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scl.verilog", description="Write Verilog models of the SCL cells from a Liberty file.")
    parser.add_argument("--lib", required=True, help="Liberty file whose delays go into the specify blocks")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    options = parser.parse_args(argv)
    try:
        write_models(options.lib, options.out)
    except VerilogError as error:
        print(f"{GENERATOR}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
