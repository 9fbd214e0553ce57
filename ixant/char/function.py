"""Declared cell functions (Verilog syntax, as in CellSpec.function): parse,
evaluate, print in Liberty syntax, and find the side-input conditions under
which an input controls an output (the `when` of a timing arc).

Grammar (Verilog precedence, lowest first): a | b, a ^ b, a & b, !a / ~a,
parentheses, names, constants 1'b0 / 1'b1 / 0 / 1.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

_TOK = re.compile(r"\s*(1'b[01]|[01](?![\w])|[A-Za-z_]\w*|[!~&|^()])")


@dataclass(frozen=True)
class Expr:
    op: str                 # 'var', 'const', '!', '&', '|', '^'
    args: tuple = ()
    name: str = ""
    value: bool = False

    def eval(self, env: dict[str, bool]) -> bool:
        if self.op == "var":
            return bool(env[self.name])
        if self.op == "const":
            return self.value
        v = [a.eval(env) for a in self.args]
        if self.op == "!":
            return not v[0]
        if self.op == "&":
            return all(v)
        if self.op == "|":
            return any(v)
        if self.op == "^":
            return bool(sum(v) % 2)
        raise ValueError(self.op)

    def names(self) -> list[str]:
        if self.op == "var":
            return [self.name]
        out: list[str] = []
        for a in self.args:
            for n in a.names():
                if n not in out:
                    out.append(n)
        return out

    def liberty(self) -> str:
        """Liberty function syntax (! & | ^ and parentheses)."""
        if self.op == "var":
            return self.name
        if self.op == "const":
            return "1" if self.value else "0"
        if self.op == "!":
            a = self.args[0]
            inner = a.liberty()
            return f"!{inner}" if a.op in ("var", "const") else f"!({inner})"
        parts = []
        for a in self.args:
            s = a.liberty()
            parts.append(s if a.op in ("var", "const", "!") or a.op == self.op else f"({s})")
        return f" {self.op} ".join(parts)


def parse(text: str) -> Expr:
    toks = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise ValueError(f"cannot parse function {text!r} at {text[pos:]!r}")
        toks.append(m.group(1))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    k = [0]

    def peek():
        return toks[k[0]] if k[0] < len(toks) else None

    def take(t=None):
        tok = peek()
        if tok is None or (t is not None and tok != t):
            raise ValueError(f"bad function {text!r}: expected {t or 'a term'}, got {tok!r}")
        k[0] += 1
        return tok

    def binary(level):
        ops = ["|", "^", "&"]
        if level == len(ops):
            return unary()
        args = [binary(level + 1)]
        while peek() == ops[level]:
            take()
            args.append(binary(level + 1))
        return args[0] if len(args) == 1 else Expr(ops[level], tuple(args))

    def unary():
        t = peek()
        if t in ("!", "~"):
            take()
            return Expr("!", (unary(),))
        if t == "(":
            take()
            e = binary(0)
            take(")")
            return e
        t = take()
        if t in ("1'b0", "0"):
            return Expr("const", value=False)
        if t in ("1'b1", "1"):
            return Expr("const", value=True)
        if not re.fullmatch(r"[A-Za-z_]\w*", t):
            raise ValueError(f"bad function {text!r} near {t!r}")
        return Expr("var", name=t)

    e = binary(0)
    if peek() is not None:
        raise ValueError(f"trailing tokens in function {text!r}: {toks[k[0]:]}")
    return e


def states(pins: list[str]):
    """Every assignment of pins, in binary order with the first pin as MSB."""
    for bits in itertools.product((False, True), repeat=len(pins)):
        yield dict(zip(pins, bits))


def when(env: dict[str, bool], pins: list[str]) -> str:
    """Liberty `when` string for a full or partial assignment, e.g. 'A&!B'."""
    return "&".join(p if env[p] else f"!{p}" for p in pins if p in env)


@dataclass(frozen=True)
class Sensitization:
    side: dict            # side-input values (pin -> bool)
    sense: str            # 'positive_unate' or 'negative_unate' under this side condition


def sensitizations(f: Expr, pin: str, inputs: list[str]) -> list[Sensitization]:
    """Side-input assignments for which the output toggles with `pin`, with the
    sense (output follows or opposes the pin) under each."""
    side_pins = [p for p in inputs if p != pin]
    out = []
    for side in states(side_pins):
        lo = f.eval({**side, pin: False})
        hi = f.eval({**side, pin: True})
        if lo != hi:
            out.append(Sensitization(side, "positive_unate" if hi else "negative_unate"))
    return out


def unateness(sens: list[Sensitization]) -> str:
    s = {x.sense for x in sens}
    return s.pop() if len(s) == 1 else "non_unate"
