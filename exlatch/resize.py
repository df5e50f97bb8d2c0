import argparse
import re
import sys
from pathlib import Path

WIDTH = (0.15, 2.0)             # um, drawable in the template
LENGTH = (0.13, 1.0)


class ResizeError(ValueError):
    pass


def parse(rule):
    pattern, equals, size = rule.rpartition("=")
    if not equals or not pattern:
        raise ResizeError(f"rule '{rule}' is not PATTERN=W/L or PATTERN=W/LxN")
    size, times, count = size.partition("x")
    width, _, length = size.partition("/")
    try:
        expression = re.compile(pattern)
    except re.error as error:
        raise ResizeError(f"rule '{rule}': {error}") from None
    try:
        width, length, count = float(width), float(length), int(count) if times else 1
    except ValueError:
        raise ResizeError(f"rule '{rule}': W and L must be numbers and N a whole number") from None

    if count < 1:
        raise ResizeError(f"rule '{rule}': count {count} is below 1")
    if not WIDTH[0] <= width <= WIDTH[1]:
        raise ResizeError(f"rule '{rule}': width {width} um is outside {WIDTH[0]} to {WIDTH[1]} um")
    if not LENGTH[0] <= length <= LENGTH[1]:
        raise ResizeError(f"rule '{rule}': length {length} um is outside {LENGTH[0]} to {LENGTH[1]} um")
    return rule, expression, width, length, count


def resize(lines, rules):
    used = set()
    result = []
    for line in lines:
        fields = line.split()
        keys = {field.partition("=")[0] for field in fields[1:]}
        hits = []
        if fields and fields[0][0] in "Xx" and {"w", "l"} <= keys:
            hits = [index for index, rule in enumerate(rules) if rule[1].fullmatch(fields[0])]
            used.update(hits)
        if not hits:
            result.append(line)
            continue

        _, _, width, length, count = rules[hits[0]]
        line = re.sub(r"(?<=\s)w=\S+", f"w={width:.2f}u", line)
        line = re.sub(r"(?<=\s)l=\S+", f"l={length:.2f}u", line)
        if count == 1:
            result.append(line)
        else:
            result += [line.replace(fields[0], f"{fields[0]}_{index}", 1) for index in range(count)]

    for index, rule in enumerate(rules):
        if index not in used:
            raise ResizeError(f"rule '{rule[0]}' matches no device")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exlatch.resize")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("rules", nargs="+", metavar="RULE",
                        help="PATTERN=W/L or PATTERN=W/LxN in um, first whole-name match applies")
    arguments = parser.parse_args(argv)

    try:
        rules = [parse(rule) for rule in arguments.rules]
        lines = resize(arguments.source.read_text().splitlines(), rules)
        arguments.target.write_text("\n".join(lines) + "\n")
    except ResizeError as error:
        print(f"resize: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"resize: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
