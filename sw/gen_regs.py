#!/usr/bin/env python3
"""Write the C register map sw/lawdq_regs.h from the logic's package rtl/lawdq_pkg.sv."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "rtl" / "lawdq_pkg.sv"
DECODE = ROOT / "rtl" / "lawdq_regs.sv"
HEADER = ROOT / "sw" / "lawdq_regs.h"

LOCALPARAM = re.compile(r"^localparam\s+(int|(?:logic|bit)\s*\[\s*(\d+)\s*:\s*0\s*\])\s+([A-Z][A-Z0-9_]*)\s*=\s*([^;]+?)\s*;$")
LITERAL = re.compile(r"^(?:(\d+)\s*)?'\s*([hdb])\s*([0-9a-fA-F_]+)$")
BASES = {"h": 16, "d": 10, "b": 2}
FUNCTION = re.compile(r"^function\s+automatic\s+int\s+unsigned\s+([a-z][a-z0-9_]*)\s*\(([^()]*)\)\s*;$")
ARGUMENT = re.compile(r"^int\s+unsigned\s+([a-z][a-z0-9_]*)$")
RETURN = re.compile(r"^return\s+([^;]+?)\s*;$")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(\d+)|(>>|[-+*()]))")

# C names that differ from the package's, and package constants the C code takes from its own header
RENAMED = {"CHECK_WORDS": "CHECK_WORDS_NEEDED"}
LEFT_OUT = {"CODE_MID", "CODE_MAX"}
GROUPS = ("ADDR", "CTRL", "STATUS", "DEFAULT", "STEP", "KIND", "WARN")

# registers that software writes whole, as LAWDQ_<register>_VALUE(fields); the others get a
# macro for each field that takes it out of a read word
PACKED = ("CONFIG", "WINDOW")

# sign-magnitude widths of the trims, and the sampler trim fields of SA_TRIM
TRIMS = ("TRIM_WIDTH", "SA_TRIM_WIDTH")
SAMPLER_STRIDE = "SA_TRIM_STRIDE"


class PackageError(ValueError):
    pass


class Function:
    def __init__(self, name, arguments, expression, comment, line):
        self.name, self.arguments, self.expression, self.comment, self.line = name, arguments, expression, comment, line


class Field:
    def __init__(self, register, name, lsb, width):
        self.register, self.name, self.lsb, self.width = register, name, lsb, width

    @property
    def mask(self):
        return f"0x{(1 << self.width) - 1:X}u"


class Constant:
    def __init__(self, name, value, width, text, comment, line):
        self.name, self.value, self.width, self.text, self.comment, self.line = name, value, width, text, comment, line

    @property
    def group(self):
        if self.name.endswith(("_LSB", "_WIDTH", "_STRIDE")):
            return "FIELD"
        prefix = self.name.split("_")[0]
        return prefix if prefix in GROUPS else "CONSTANT"

    @property
    def bare(self):
        return self.name[len(self.group) + 1:] if self.group != "CONSTANT" else self.name


def literal(text, width, where):
    """Value of a decimal or sized SystemVerilog literal, checked against the declared width."""
    text = text.strip()
    if re.fullmatch(r"\d[\d_]*", text):
        value, base = int(text.replace("_", "")), "d"
    else:
        match = LITERAL.match(text)
        if not match:
            raise PackageError(f"{where}: cannot read the value {text!r}")
        size, base, digits = match[1], match[2], match[3].replace("_", "")
        try:
            value = int(digits, BASES[base])
        except ValueError:
            raise PackageError(f"{where}: cannot read the value {text!r}") from None
        if size is not None and value >= 1 << int(size):
            raise PackageError(f"{where}: {text} does not fit {size} bits")
    if width is not None and value >= 1 << width:
        raise PackageError(f"{where}: {text} does not fit the declared {width} bits")
    return value, base


def read_package(text, name="package"):
    """Every localparam and function of the package in order, with the comment block above each.

    Inside the package a line is blank, a comment, a one-line localparam, which may end in a
    comment, or part of a function of unsigned int arguments whose body is one return; any
    other line fails.
    """
    constants = []
    functions = []
    comment = []
    inside = False
    lines = iter(enumerate(text.splitlines(), 1))
    for number, raw in lines:
        line = raw.strip()
        where = f"{name} line {number}"
        if not inside:
            if re.fullmatch(r"package\s+\w+\s*;", line):
                inside = True
            elif line and not line.startswith("//") and not line.startswith("`timescale"):
                raise PackageError(f"{where}: cannot read {line!r} before the package")
            continue
        if re.fullmatch(r"endpackage(\s*:\s*\w+)?", line):
            inside = False
            continue
        if not line:
            comment = []
            continue
        if line.startswith("//"):
            comment.append(line[2:].rstrip())
            continue
        if line.startswith("function"):
            functions.append(read_function(line, lines, comment, name, number))
            comment = []
            continue
        match = LOCALPARAM.match(re.sub(r"\s*//.*$", "", line))
        if not match:
            raise PackageError(f"{where}: cannot read {line!r}")
        width = None if match[1] == "int" else int(match[2]) + 1
        value, base = literal(match[4], width, where)
        constants.append(Constant(match[3], value, width, base, comment, number))
        comment = []
    if inside:
        raise PackageError(f"{name}: no endpackage")
    if not constants:
        raise PackageError(f"{name}: no localparam found")
    names = [item.name.upper() for item in (*constants, *functions)]
    for item in (*constants, *functions):
        if names.count(item.name.upper()) > 1:
            raise PackageError(f"{name} line {item.line}: {item.name} is declared twice")
    return constants, functions


def read_function(line, lines, comment, name, number):
    """A package function of unsigned int arguments whose body is one return of their expression.

    Its declaration may run over several lines, up to the semicolon.
    """
    while not line.endswith(";"):
        following = next(lines, None)
        if following is None or not following[1].strip() or following[1].strip().startswith("//"):
            raise PackageError(f"{name} line {number}: cannot read the declaration {line!r}")
        line = f"{line} {following[1].strip()}"
    match = FUNCTION.match(line)
    if not match:
        raise PackageError(f"{name} line {number}: cannot read {line!r}")
    arguments = [argument.strip() for argument in match[2].split(",")]
    if not all(ARGUMENT.match(argument) for argument in arguments):
        raise PackageError(f"{name} line {number}: cannot read the arguments {match[2]!r}")
    arguments = [ARGUMENT.match(argument)[1] for argument in arguments]
    body = []
    for body_number, raw in lines:
        body.append((body_number, raw.strip()))
        if len(body) == 2:
            break
    if len(body) < 2:
        raise PackageError(f"{name} line {number}: function {match[1]} has no endfunction")
    (return_number, return_line), (end_number, end_line) = body
    expression = RETURN.match(return_line)
    if not expression:
        raise PackageError(f"{name} line {return_number}: cannot read {return_line!r} as the return of {match[1]}")
    if not re.fullmatch(r"endfunction(\s*:\s*" + match[1] + r")?", end_line):
        raise PackageError(f"{name} line {end_number}: cannot read {end_line!r}, expected endfunction")
    return Function(match[1], arguments, expression[1], comment, number)


def read_decode(text, name="register block"):
    """The byte's width and the registers that repeat once a bit, from the register block's decode."""
    widths = re.findall(r"parameter\s+int\s+BITS\s*=\s*(\d+)", text)
    if len(widths) != 1:
        raise PackageError(f"{name}: expected one 'parameter int BITS = N', found {len(widths)}")
    per_bit = set(re.findall(r"\bADDR_([A-Z0-9_]+)\s*\+\s*8'\(", text))
    return int(widths[0]), per_bit


def c_comment(lines):
    if len(lines) < 2:
        return [f"/* {line.strip()} */" for line in lines]
    return [f"/* {lines[0].strip()}", *(f" *{line}".rstrip() for line in lines[1:]), " */"]


def number(constant):
    return f"0x{constant.value:02X}u" if constant.text == "h" else f"{constant.value}u"


def addresses(constants, bits, per_bit):
    lines = []
    spans = []
    for constant in constants:
        size = bits if constant.bare in per_bit else 1
        for start, end, other in spans:
            if constant.value < end and start < constant.value + size:
                raise PackageError(f"package line {constant.line}: ADDR_{constant.bare} overlaps ADDR_{other}")
        spans.append((constant.value, constant.value + size, constant.bare))
        name = f"LAWDQ_{constant.bare}(i)" if size > 1 else f"LAWDQ_{constant.bare}"
        value = f"(0x{constant.value:02X}u + (i))" if size > 1 else f"0x{constant.value:02X}u"
        lines.append(f"#define {name:<20}{value}")
    missing = per_bit - {constant.bare for constant in constants}
    if missing:
        raise PackageError(f"the register block decodes ADDR_{sorted(missing)[0]}, which the package lacks")
    return lines


def bit_flags(constants, prefix, width=32):
    lines = []
    used = {}
    for constant in constants:
        if constant.value >= width:
            raise PackageError(f"package line {constant.line}: {constant.name} = {constant.value} is past bit {width - 1}")
        if constant.value in used:
            raise PackageError(f"package line {constant.line}: {constant.name} and {used[constant.value]} share a bit")
        used[constant.value] = constant.name
        lines.append(f"#define {prefix}{constant.bare:<{max(len(c.bare) for c in constants)}} (1u << {constant.value})")
    return lines


def enumeration(constants, name, prefix):
    values = {}
    for constant in constants:
        if constant.value in values:
            raise PackageError(f"package line {constant.line}: {constant.name} repeats the value of {values[constant.value]}")
        values[constant.value] = constant.name
    body = [f"  {prefix}{constant.bare} = {constant.value}," for constant in constants]
    body[-1] = body[-1].rstrip(",")
    return [f"enum {name} {{", *body, "};"]


def read_fields(constants, registers):
    """The fields of the registers, from REGISTER_FIELD_LSB and REGISTER_FIELD_WIDTH pairs."""
    by_name = {constant.name: constant for constant in constants}
    fields = {}
    for constant in constants:
        if constant.name in TRIMS or constant.name == SAMPLER_STRIDE:
            continue
        stem = re.sub(r"_(LSB|WIDTH|STRIDE)$", "", constant.name)
        if constant.name.endswith("_STRIDE") or f"{stem}_LSB" not in by_name or f"{stem}_WIDTH" not in by_name:
            raise PackageError(f"package line {constant.line}: {constant.name} is not one of a field's _LSB and _WIDTH")
        if constant.name.endswith("_WIDTH"):
            continue
        register = max((name for name in registers if stem.startswith(name + "_")), key=len, default=None)
        if register is None:
            raise PackageError(f"package line {constant.line}: {constant.name} names no register of the map")
        lsb, width = constant.value, by_name[f"{stem}_WIDTH"].value
        if width < 1 or lsb + width > 32:
            raise PackageError(f"package line {constant.line}: {stem} does not fit a 32-bit word")
        fields.setdefault(register, []).append(Field(register, stem[len(register) + 1:], lsb, width))
    for register, items in fields.items():
        for index, field in enumerate(items):
            for other in items[:index]:
                if field.lsb < other.lsb + other.width and other.lsb < field.lsb + field.width:
                    raise PackageError(f"package: {register}_{field.name} overlaps {register}_{other.name}")
    return fields


def find(constants, name):
    match = [constant for constant in constants if constant.name == name]
    if not match:
        raise PackageError(f"package: no {name}")
    return match[0]


def field_macros(register, fields, bits):
    for bit in bits:
        for field in fields:
            if field.lsb <= bit.value < field.lsb + field.width:
                raise PackageError(f"package line {bit.line}: {bit.name} lies in {register}_{field.name}")
    names = [f"LAWDQ_{register}_{field.name}(v)" for field in fields]
    width = max(len(name) for name in [*names, *(f"LAWDQ_{bit.name}" for bit in bits)])
    lines = [f"#define {f'LAWDQ_{bit.name}':<{width}} (1u << {bit.value})" for bit in bits]
    for name, field in zip(names, fields):
        shifted = f"((v) >> {field.lsb})" if field.lsb else "(v)"
        lines.append(f"#define {name:<{width}} ({shifted} & {field.mask})")
    return lines


def packed_macro(register, fields):
    arguments = [field.name.lower() for field in fields]
    terms = []
    for argument, field in zip(arguments, fields):
        term = f"(({argument}) & {field.mask})"
        terms.append(f"({term} << {field.lsb})" if field.lsb else term)
    return [f"#define LAWDQ_{register}_VALUE({', '.join(arguments)}) \\", f"  ({' | '.join(terms)})"]


def trim_macros(widths):
    lines = []
    for width in widths:
        if width.value < 2 or width.value > 32:
            raise PackageError(f"package line {width.line}: {width.name} = {width.value} is no sign-magnitude width")
        sign, magnitude = 1 << (width.value - 1), (1 << (width.value - 1)) - 1
        lines.append(f"#define LAWDQ_TRIM{width.value}(v) (((v) & 0x{sign:02X}u) ? -(int)((v) & 0x{magnitude:02X}u)"
                     f" : (int)((v) & 0x{magnitude:02X}u))")
    if len({width.value for width in widths}) < len(widths):
        raise PackageError("package: TRIM_WIDTH and SA_TRIM_WIDTH are equal, so their C macros would share a name")
    return lines


def function_macro(function, known):
    """The C macro of a package function, its arguments in parentheses and its numbers unsigned."""
    out = []
    position = 0
    text = function.expression
    while position < len(text):
        token = TOKEN.match(text, position)
        if not token or token.end() == position:
            raise PackageError(f"package line {function.line}: cannot read {text[position:]!r} in {function.name}")
        position = token.end()
        word, digits, operator = token[1], token[2], token[3]
        if word in function.arguments:
            out.append(f"({word})")
        elif word is not None:
            if word not in known:
                raise PackageError(f"package line {function.line}: {function.name} uses {word}, which is neither an argument nor an int constant of the package")
            out.append(known[word])
        elif digits is not None:
            out.append(f"{int(digits)}u")
        else:
            out.append(operator)
    expression = "".join(f" {token} " if token in ("+", "-", "*", ">>") else token for token in out)
    return [f"#define LAWDQ_{function.name.upper()}({', '.join(function.arguments)}) \\", f"  ({expression})"]


def first_comment(constants):
    return next((constant.comment for constant in constants if constant.comment), [])


def header(package_text, decode_text, package_name="rtl/lawdq_pkg.sv", decode_name="rtl/lawdq_regs.sv"):
    """The text of lawdq_regs.h."""
    constants, functions = read_package(package_text, package_name)
    bits, per_bit = read_decode(decode_text, decode_name)
    group = {key: [constant for constant in constants if constant.group == key] for key in (*GROUPS, "FIELD", "CONSTANT")}
    for key in GROUPS:
        if not group[key]:
            raise PackageError(f"{package_name}: no {key}_ localparam")

    fields = read_fields(group["FIELD"], [constant.bare for constant in group["ADDR"]])
    for register in ("STATUS", *PACKED):
        if register not in fields:
            raise PackageError(f"{package_name}: no {register} field")
    read_registers = [register for register in fields if register not in PACKED and register != "STATUS"]
    stride = find(group["FIELD"], SAMPLER_STRIDE)
    trims = [find(group["FIELD"], name) for name in TRIMS]
    if not 1 <= trims[1].value <= stride.value or 4 * stride.value > 32:
        raise PackageError(f"package line {stride.line}: four sampler trims of {trims[1].value} bits every {stride.value} do not fit SA_TRIM")

    constant_names = {}
    for constant in constants:
        if constant.group == "CONSTANT" and constant.width is None:
            kept = constant.name not in LEFT_OUT
            constant_names[constant.name] = f"LAWDQ_{RENAMED.get(constant.name, constant.name)}" if kept else f"{constant.value}u"
    for name in ("window_timeout", "check_timeout"):
        if not any(function.name == name for function in functions):
            raise PackageError(f"{package_name}: no function {name}, which the C time-outs need")

    out = [
        f"/* lawdq register map, training steps and error codes. Generated by sw/gen_regs.py from",
        f"   {package_name} and the per-bit decode of {decode_name}: do not edit, change the",
        "   package and run the generator (make regs compares the two). */",
        "#ifndef LAWDQ_REGS_H",
        "#define LAWDQ_REGS_H",
        "",
        f"#define LAWDQ_BITS {bits}",
        "",
        "/* word addresses */",
        *addresses(group["ADDR"], bits, per_bit),
        "",
        "/* CTRL */",
        *bit_flags(group["CTRL"], "LAWDQ_CTRL_"),
        "",
        "/* STATUS */",
        *field_macros("STATUS", fields["STATUS"], group["STATUS"]),
        "",
        f"/* {' and '.join(PACKED)} fields, and their reset values */",
    ]
    for register in PACKED:
        out += packed_macro(register, fields[register])
    width = max(len(constant.bare) for constant in group["DEFAULT"])
    out += [f"#define LAWDQ_DEFAULT_{constant.bare:<{width}} {number(constant)}" for constant in group["DEFAULT"]]
    for register in read_registers:
        out += ["", f"/* {register} */", *field_macros(register, fields[register], [])]
    sampler_mask = f"0x{(1 << trims[1].value) - 1:X}u"
    signs = " or ".join(f"[{trim.value - 1}]" for trim in trims)
    out += [
        "",
        "/* SA_TRIM fields, samplers q, qb, e, eb */",
        f"#define LAWDQ_SA_FIELD(v, sampler)  (((v) >> ({stride.value} * (sampler))) & {sampler_mask})",
        "",
        f"/* sign-magnitude codes: {signs} is the sign, 1 negative */",
        *trim_macros(trims),
        "",
        *c_comment(first_comment(group["STEP"])),
        *enumeration(group["STEP"], "lawdq_step", "LAWDQ_STEP_"),
        "",
        *c_comment(first_comment(group["KIND"])),
        *enumeration(group["KIND"], "lawdq_error_kind", "LAWDQ_KIND_"),
        "",
        "#define LAWDQ_ERROR_CODE(step, kind) ((((unsigned)(step)) << 4) | (unsigned)(kind))",
        "",
        *c_comment(first_comment(group["WARN"])),
        *bit_flags(group["WARN"], "LAWDQ_WARN_", 8),
    ]
    for constant in group["CONSTANT"]:
        if constant.name in LEFT_OUT:
            continue
        if constant.comment:
            out += ["", *c_comment(constant.comment)]
        out.append(f"#define LAWDQ_{RENAMED.get(constant.name, constant.name)} {number(constant)}")
    out.append("")
    for function in functions:
        out += [*c_comment(function.comment), *function_macro(function, constant_names)]
    out += ["", "#endif"]
    return "\n".join(out) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--package", type=Path, default=PACKAGE)
    parser.add_argument("--decode", type=Path, default=DECODE)
    parser.add_argument("--out", type=Path, default=HEADER)
    options = parser.parse_args(arguments)
    text = header(options.package.read_text(), options.decode.read_text())
    options.out.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (PackageError, OSError) as error:
        print(f"gen_regs: {error}", file=sys.stderr)
        sys.exit(1)
