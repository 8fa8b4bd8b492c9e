# ==============================================================================
# liberty_read.py  Liberty groups and attributes read into Python
# ==============================================================================

import bisect
import pathlib
import re


class LibertyError(Exception):
    pass


TOKEN = re.compile(r"""
    (?P<skip> \s+ | \\[ \t]*\r?\n | /\*.*?\*/ )
  | (?P<text> "[^"]*" | (?:[^\s{}():;,"\\/] | /(?!\*))+ )
  | (?P<mark> [{}():;,] )
  | (?P<bad>  /\* | " | . )
""", re.S | re.X)


class Group:
    """A Liberty group: its kind, arguments, attributes by name and child groups."""

    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attributes, self.groups = {}, []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def read(path):
    """The library group of a Liberty file, or LibertyError."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    newlines = [match.start() for match in re.finditer("\n", text)]

    def fail(position, message):
        raise LibertyError(f"{path}: line {bisect.bisect(newlines, position) + 1}: {message}")

    # tokens, each (kind, text, position), strings without their quotes
    tokens, position = [], 0
    while match := TOKEN.match(text, position):
        kind, word = match.lastgroup, match[0]
        if kind == "bad":
            fail(position, f"unterminated {word}" if word in ('"', "/*") else f"stray character {word!r}")
        if kind != "skip":
            tokens.append((kind, re.sub(r"\\[ \t]*\r?\n", "", word.strip('"')) if word[0] == '"' else word, position))
        position = match.end()
    tokens.append(("end", "end of file", len(text)))

    # groups, simple attributes (text) and complex attributes (list of texts)
    def mark(i, char):
        return tokens[i][0] == "mark" and tokens[i][1] == char

    root = group = Group("", [], 0)
    stack, i = [], 0
    while tokens[i][0] != "end":
        kind, word, position = tokens[i]
        if mark(i, "}"):
            if not stack:
                fail(position, "unbalanced braces, this '}' closes no group")
            group, i = stack.pop(), i + 1
        elif mark(i, ";"):
            i += 1
        elif kind != "text":
            fail(position, f"unexpected '{word}'")
        elif mark(i + 1, ":") and tokens[i + 2][0] == "text":
            group.attributes[word], i = tokens[i + 2][1], i + 3
        elif mark(i + 1, "("):
            args, i = [], i + 2
            while not mark(i, ")"):
                if tokens[i][0] == "text":
                    args.append(tokens[i][1])
                elif not mark(i, ","):
                    fail(tokens[i][2], f"unexpected '{tokens[i][1]}' in the arguments of {word}")
                i += 1
            if mark(i + 1, "{"):
                child = Group(word, args, bisect.bisect(newlines, position) + 1)
                group.groups.append(child)
                stack.append(group)
                group, i = child, i + 2
            else:
                group.attributes[word], i = args, i + 1
        else:
            fail(tokens[i + 1][2], f"'{word}' is followed by '{tokens[i + 1][1]}', not by ':' and a value or by '('")
    if stack:
        opened = f"{group.kind} ({', '.join(group.args)})"
        raise LibertyError(f"{path}: line {group.line}: unbalanced braces, {opened} is never closed")

    libraries = root.children("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path}: holds {len(libraries)} library groups, not one")
    return libraries[0]
