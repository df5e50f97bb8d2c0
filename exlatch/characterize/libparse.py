import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    name: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)   # simple: name -> value
    complex: list = field(default_factory=list)      # (name, args, line)
    groups: list = field(default_factory=list)

    def children(self, name):
        return [group for group in self.groups if group.name == name]

    def complex_values(self, name):
        return [args for key, args, _ in self.complex if key == name]


# TOKENS
# A backslash before the end of a line joins the lines, as in the values tables.
TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f]+|\\[ \t\r]*\n)
  | (?P<block>/\*.*?\*/)
  | (?P<open_block>/\*)
  | (?P<comment>//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\.|\\\n)*")
  | (?P<open_string>")
  | (?P<punct>[(){}:;,])
  | (?P<word>[A-Za-z0-9_.+\-\[\]!&|*^'~<>=$%]+)
""", re.VERBOSE | re.DOTALL)

STRING_ESCAPE = re.compile(r"\\(\n|.)", re.DOTALL)


def unquote(text):
    return STRING_ESCAPE.sub(lambda match: "" if match.group(1) == "\n" else match.group(1), text[1:-1])


def tokens(text, source):
    line = 1
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{source}:{line}: unknown token {text[position]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "open_block":
            raise LibertyError(f"{source}:{line}: comment is not closed")
        if kind == "open_string":
            raise LibertyError(f"{source}:{line}: string is not closed on its line")
        if kind == "string":
            found.append(("string", unquote(value), line))
        elif kind in ("punct", "word"):
            found.append((value if kind == "punct" else "word", value, line))
        line += value.count("\n")
        position = match.end()
    found.append(("end", "", line))
    return found


# STATEMENTS
class Reader:
    def __init__(self, text, source):
        self.source = source
        self.items = tokens(text, source)
        self.index = 0

    def peek(self):
        return self.items[self.index]

    def take(self):
        item = self.items[self.index]
        if item[0] != "end":
            self.index += 1
        return item

    def fail(self, line, message):
        raise LibertyError(f"{self.source}:{line}: {message}")

    def expect(self, kind, context):
        item = self.take()
        if item[0] != kind:
            shown = "the end of the file" if item[0] == "end" else repr(item[1])
            self.fail(item[2], f"expected '{kind}' {context}, found {shown}")
        return item

    def value(self, context):
        item = self.take()
        if item[0] not in ("word", "string"):
            shown = "the end of the file" if item[0] == "end" else repr(item[1])
            self.fail(item[2], f"expected a value {context}, found {shown}")
        return item[1]

    def arguments(self, name):
        args = []
        if self.peek()[0] == ")":
            self.take()
            return args
        while True:
            args.append(self.value(f"in the arguments of {name}"))
            item = self.take()
            if item[0] == ")":
                return args
            if item[0] != ",":
                shown = "the end of the file" if item[0] == "end" else repr(item[1])
                self.fail(item[2], f"expected ',' or ')' in the arguments of {name}, found {shown}")

    def body(self, group):
        while True:
            kind, name, line = self.take()
            if kind == "}":
                return
            if kind == "end":
                self.fail(group.line, f"group {group.name} ({', '.join(group.args)}) is not closed "
                                      f"when the file ends on line {line}")
            if kind != "word":
                self.fail(line, f"expected a statement in {group.name}, found {name!r}")
            self.statement(group, name, line)

    def statement(self, group, name, line):
        kind, _, after = self.take()
        if kind == ":":
            value = self.value(f"after {name} :")
            self.expect(";", f"after {name} : {value}")
            if name in group.attributes:
                self.fail(line, f"{name} is given twice in {group.name}")
            group.attributes[name] = value
            return

        if kind != "(":
            self.fail(after, f"expected ':' or '(' after {name}")
        args = self.arguments(name)
        kind, value, end = self.take()
        if kind == ";":
            group.complex.append((name, args, line))
        elif kind == "{":
            child = Group(name, args, line)
            self.body(child)
            group.groups.append(child)
        else:
            shown = "the end of the file" if kind == "end" else repr(value)
            self.fail(end, f"expected ';' or '{{' after {name} (...), found {shown}")

    def library(self):
        kind, name, line = self.take()
        if kind != "word":
            self.fail(line, "the file holds no group")
        self.expect("(", f"after {name}")
        args = self.arguments(name)
        self.expect("{", f"after {name} (...)")
        top = Group(name, args, line)
        self.body(top)
        kind, value, line = self.take()
        if kind != "end":
            self.fail(line, f"{value!r} follows the closing brace of {top.name}")
        return top


def parse(text, source="<text>"):
    return Reader(text, source).library()


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} not found")
    return parse(path.read_text(), str(path))
