import functools
import re

from .corners import StaveError

TIES = {"0": 0, "1": 1}


class Expression:
    """A Liberty boolean function: ! and ' invert, ^ is xor, * & and juxtaposition are and, + and | are or."""

    def __init__(self, text, where):
        self.text, self.where = text, where
        self.words = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[()!'^*&+|]|\S", text)
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.words):
            raise StaveError(f"{where}: cannot read the function {text!r}")

    def peek(self):
        return self.words[self.position] if self.position < len(self.words) else None

    def take(self):
        word = self.peek()
        if word is None:
            raise StaveError(f"{self.where}: the function {self.text!r} ends early")
        self.position += 1
        return word

    def either(self):
        tree = self.both()
        while self.peek() in ("+", "|"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while self.peek() in ("*", "&") or (self.peek() is not None and self.peek() not in ("+", "|", ")", "^", "'")):
            if self.peek() in ("*", "&"):
                self.take()
            tree = ("and", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.inverse()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.inverse())
        return tree

    def inverse(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.inverse())
        word = self.take()
        if word == "(":
            tree = self.either()
            if self.take() != ")":
                raise StaveError(f"{self.where}: unbalanced brackets in {self.text!r}")
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*|[01]", word):
            tree = ("name", word)
        else:
            raise StaveError(f"{self.where}: cannot read {word!r} in the function {self.text!r}")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def names(self, tree=None):
        tree = self.tree if tree is None else tree
        if tree[0] == "name":
            return set() if tree[1] in TIES else {tree[1]}
        return set().union(*(self.names(item) for item in tree[1:]))

    def __call__(self, values, tree=None):
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "name":
            if tree[1] in TIES:
                return TIES[tree[1]]
            if tree[1] not in values:
                raise StaveError(f"{self.where}: the function {self.text!r} reads {tree[1]}, which has no value")
            return int(values[tree[1]])
        if kind == "not":
            return 1 - self(values, tree[1])
        left, right = self(values, tree[1]), self(values, tree[2])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


@functools.lru_cache(maxsize=None)
def parsed(function, where="function"):
    return Expression(function, where)


def evaluate(function, levels):
    """The value of a boolean function, in Liberty's syntax, for 0 and 1 levels of its inputs."""
    return parsed(function)(levels)
