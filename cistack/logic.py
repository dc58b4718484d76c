import itertools
import re

SYNONYMS = {"*": "&", "+": "|"}    # Liberty's other AND and OR, as the kit writes them
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")


class LogicError(ValueError):
    pass


class Expression:
    """A Liberty function such as '!((A1&A2)|B)': names, 0, 1, !, &, |, ^ and parentheses."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokens(text)
        self.at = 0
        self.tree = self._either()
        if self.at != len(self.tokens):
            self.fail(f"'{self.tokens[self.at]}' is left over")
        self.names = sorted(set(self._names(self.tree)))

    def fail(self, words):
        raise LogicError(f"function '{self.text}': {words}")

    def _tokens(self, text):
        tokens = []
        for name, constant, mark in TOKEN.findall(text):
            mark = SYNONYMS.get(mark, mark)
            if mark and mark not in "!&|^()":
                self.fail(f"'{mark}' is not an operator")
            tokens.append(name or constant or mark)
        if not tokens:
            self.fail("it is empty")
        return tokens

    def _peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            self.fail("it ends too soon")
        self.at += 1
        return token

    # GRAMMAR
    def _either(self, operators="|^&"):
        """Binary operators from the loosest: | then ^ then &."""
        if not operators:
            return self._unary()
        tree = self._either(operators[1:])
        while self._peek() == operators[0]:
            self._take()
            tree = (operators[0], tree, self._either(operators[1:]))
        return tree

    def _unary(self):
        token = self._take()
        if token == "!":
            return ("!", self._unary())
        if token == "(":
            tree = self._either()
            if self._take() != ")":
                self.fail("a parenthesis is not closed")
            return tree
        if token in "&|^)":
            self.fail(f"'{token}' has nothing before it")
        return token

    def _names(self, tree):
        if isinstance(tree, str):
            if tree not in "01":
                yield tree
            return
        for branch in tree[1:]:
            yield from self._names(branch)

    def value(self, levels):
        return self._value(self.tree, levels)

    def _value(self, tree, levels):
        if isinstance(tree, str):
            if tree in "01":
                return int(tree)
            if tree not in levels:
                self.fail(f"{tree} has no level")
            return int(levels[tree])
        if tree[0] == "!":
            return 1 - self._value(tree[1], levels)
        left, right = self._value(tree[1], levels), self._value(tree[2], levels)
        return {"&": left & right, "|": left | right, "^": left ^ right}[tree[0]]

    def verilog(self):
        return re.sub(r"\b([01])\b", r"1'b\1", self.text.replace("!", "~"))


def states(inputs):
    """Every input state, in counting order with the first input as the highest bit."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def side_states(function, inputs, pin):
    """The levels of the other inputs under which pin switches the output, with the output's sense."""
    if pin not in inputs:
        raise LogicError(f"{pin} is not an input of {' '.join(inputs)}")
    unknown = sorted(set(function.names) - set(inputs))
    if unknown:
        function.fail(f"{' '.join(unknown)} is not an input")
    found = []
    for side in states([name for name in inputs if name != pin]):
        low, high = function.value(side | {pin: 0}), function.value(side | {pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    if not found:
        function.fail(f"{pin} never switches the output")
    return found


def when(side):
    """Liberty's condition for a side state."""
    return "&".join(name if level else f"!{name}" for name, level in side.items()) or "1"


def sdf_cond(side):
    return " && ".join(f"{name} == 1'b{level}" for name, level in side.items())
