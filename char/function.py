import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class FunctionError(ValueError):
    pass


class Function:
    """A Boolean function over named pins, written with ! & ^ | and parentheses.

    Precedence runs from ! (highest) through &, ^ to |, as in Liberty.
    """

    def __init__(self, text):
        self.text = text
        self.tokens = _tokenise(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise FunctionError(f"function '{text}': unexpected '{self.tokens[self.position]}'")
        self.inputs = sorted(_names(self.tree))

    # GRAMMAR
    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise FunctionError(f"function '{self.text}' ends too early")
        self.position += 1
        return token

    def _binary(self, operator, lower):
        tree = lower()
        while self._peek() == operator:
            self.position += 1
            tree = (operator, tree, lower())
        return tree

    def _or(self):
        return self._binary("|", self._xor)

    def _xor(self):
        return self._binary("^", self._and)

    def _and(self):
        return self._binary("&", self._atom)

    def _atom(self):
        token = self._take()
        if token == "!":
            return ("!", self._atom())
        if token == "(":
            tree = self._or()
            if self._take() != ")":
                raise FunctionError(f"function '{self.text}': ')' expected")
            return tree
        if token in "&|^)":
            raise FunctionError(f"function '{self.text}': unexpected '{token}'")
        return token

    # QUERIES
    def __call__(self, state):
        missing = [name for name in self.inputs if name not in state]
        if missing:
            raise FunctionError(f"function '{self.text}': no value for {', '.join(missing)}")
        return _evaluate(self.tree, state)

    def states(self, pins=None):
        pins = self.inputs if pins is None else pins
        for values in itertools.product((0, 1), repeat=len(pins)):
            yield dict(zip(pins, values))

    def sensitive_states(self, pin, pins=None):
        """Side states of the other pins, split by the sense of the output's answer to pin."""
        others = [name for name in (pins or self.inputs) if name != pin]
        positive, negative, hidden = [], [], []
        for side in self.states(others):
            low = self({**side, pin: 0})
            high = self({**side, pin: 1})
            if low == high:
                hidden.append(side)
            elif high:
                positive.append(side)
            else:
                negative.append(side)
        return positive, negative, hidden

    def liberty(self, pins=None):
        """Sum of minterms in Liberty syntax."""
        pins = pins or self.inputs
        terms = [condition(state) for state in self.states(pins) if self(state)]
        if not terms:
            return "0"
        if len(terms) == 2 ** len(pins):
            return "1"
        return " | ".join(f"({term})" for term in terms)

    def verilog(self):
        return self.text.replace("!", "~")


def condition(state):
    """A side state as a Liberty condition, such as !A&B."""
    if not state:
        return "1"
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def conditions(states):
    """Several side states joined as one condition."""
    if len(states) == 1:
        return condition(states[0])
    return " | ".join(f"({condition(state)})" for state in states)


# PARSER
def _tokenise(text):
    tokens, position = [], 0
    text = text.rstrip()
    if not text:
        raise FunctionError("function is empty")
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"function '{text}': cannot read '{text[position:].strip()}'")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    return tokens


def _names(tree):
    if isinstance(tree, str):
        return {tree}
    return set().union(*(_names(child) for child in tree[1:]))


def _evaluate(tree, state):
    if isinstance(tree, str):
        return int(state[tree])
    operator, *children = tree
    values = [_evaluate(child, state) for child in children]
    if operator == "!":
        return 1 - values[0]
    if operator == "&":
        return values[0] & values[1]
    if operator == "^":
        return values[0] ^ values[1]
    return values[0] | values[1]
