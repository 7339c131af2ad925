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

# C names that differ from the package's, and package constants the C code takes from its own header
RENAMED = {"CHECK_WORDS": "CHECK_WORDS_NEEDED"}
LEFT_OUT = {"CODE_MID", "CODE_MAX"}
GROUPS = ("ADDR", "CTRL", "DEFAULT", "STEP", "KIND", "WARN")


class PackageError(ValueError):
    pass


class Constant:
    def __init__(self, name, value, width, text, comment, line):
        self.name, self.value, self.width, self.text, self.comment, self.line = name, value, width, text, comment, line

    @property
    def group(self):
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
    """Every localparam of the package in order, with the comment block above its group.

    Inside the package a line is blank, a comment or a one-line localparam, which may end in a
    comment; any other line fails.
    """
    constants = []
    comment = []
    inside = False
    for number, raw in enumerate(text.splitlines(), 1):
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
    names = [constant.name for constant in constants]
    for constant in constants:
        if names.count(constant.name) > 1:
            raise PackageError(f"{name} line {constant.line}: {constant.name} is declared twice")
    return constants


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


def first_comment(constants):
    return next((constant.comment for constant in constants if constant.comment), [])


def header(package_text, decode_text, package_name="rtl/lawdq_pkg.sv", decode_name="rtl/lawdq_regs.sv"):
    """The text of lawdq_regs.h."""
    constants = read_package(package_text, package_name)
    bits, per_bit = read_decode(decode_text, decode_name)
    group = {key: [constant for constant in constants if constant.group == key] for key in (*GROUPS, "CONSTANT")}
    for key in GROUPS:
        if not group[key]:
            raise PackageError(f"{package_name}: no {key}_ localparam")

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
        "#define LAWDQ_STATUS_BUSY        (1u << 0)",
        "#define LAWDQ_STATUS_DONE        (1u << 1)",
        "#define LAWDQ_STATUS_ERROR       (1u << 2)",
        "#define LAWDQ_STATUS_STEP(s)     (((s) >> 4) & 0xFu)",
        "#define LAWDQ_STATUS_CODE(s)     (((s) >> 8) & 0xFFu)",
        "#define LAWDQ_STATUS_BIT(s)      (((s) >> 16) & 0x7u)",
        "#define LAWDQ_STATUS_PASS(s)     (((s) >> 19) & 0x1u)",
        "#define LAWDQ_STATUS_WARNINGS(s) (((s) >> 24) & 0xFFu)",
        "",
        "/* CONFIG and WINDOW fields, and their reset values */",
        "#define LAWDQ_CONFIG_VALUE(burst_len, latency, gap) \\",
        "  (((burst_len) & 0xFu) | (((latency) & 0xFFu) << 4) | (((gap) & 0xFFu) << 12))",
        "#define LAWDQ_WINDOW_VALUE(bursts, dead_band, step_limit) \\",
        "  (((bursts) & 0xFFu) | (((dead_band) & 0xFFu) << 8) | (((step_limit) & 0xFFu) << 16))",
    ]
    width = max(len(constant.bare) for constant in group["DEFAULT"])
    out += [f"#define LAWDQ_DEFAULT_{constant.bare:<{width}} {number(constant)}" for constant in group["DEFAULT"]]
    out += [
        "",
        "/* CHECK */",
        "#define LAWDQ_CHECK_WORDS(v)        ((v) & 0xFFFFu)",
        "#define LAWDQ_CHECK_ERROR_WORDS(v)  (((v) >> 16) & 0xFFFFu)",
        "",
        "/* SA_TRIM fields, samplers q, qb, e, eb */",
        "#define LAWDQ_SA_FIELD(v, sampler)  (((v) >> (8 * (sampler))) & 0x1Fu)",
        "",
        "/* sign-magnitude codes: [5] or [4] is the sign, 1 negative */",
        "#define LAWDQ_TRIM6(v) (((v) & 0x20u) ? -(int)((v) & 0x1Fu) : (int)((v) & 0x1Fu))",
        "#define LAWDQ_TRIM5(v) (((v) & 0x10u) ? -(int)((v) & 0x0Fu) : (int)((v) & 0x0Fu))",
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
    if not any(constant.name == "WINDOW_SLACK" for constant in group["CONSTANT"]):
        raise PackageError(f"{package_name}: no WINDOW_SLACK, which the window time-out needs")
    out += [
        "",
        "/* the logic takes a window of 0 as 1 and above 127 as 127, and a latency or gap of 0 as 1 */",
        "#define LAWDQ_WINDOW_TIMEOUT(window, latency, burst_len, gap) \\",
        "  (((window) + 2u) * ((latency) + ((burst_len) + 1u) / 2u + 4u + (gap) + 8u) + LAWDQ_WINDOW_SLACK)",
        "#define LAWDQ_CHECK_TIMEOUT(step_limit, window_timeout) ((step_limit) * (window_timeout))",
        "",
        "#endif",
    ]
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
