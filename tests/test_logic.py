import pytest

from swarf import logic


def verilog_value(text, levels):
    """A Verilog expression of 0 and 1 evaluated in Python, whose ~, &, ^ and | bind in the same order."""
    return eval(text, {"__builtins__": {}}, dict(levels)) & 1


# VERILOG

@pytest.mark.parametrize("text, expected", [
    ("A", "A"),
    ("!A", "~A"),
    ("A&B", "A & B"),
    ("!(A&B)", "~(A & B)"),
    ("!A|!B", "~A | ~B"),
    ("(A|B)&C", "(A | B) & C"),
    ("A|B&C", "A | (B & C)"),
    ("!((A^B)|C)", "~((A ^ B) | C)"),
    ("(A&B)|(C&D)", "(A & B) | (C & D)"),
    ("!(!A&B)", "~(~A & B)"),
])
def test_verilog_expression(text, expected):
    function = logic.parse(text, "case")
    assert function.verilog() == expected
    for levels in logic.states(function.inputs):
        assert verilog_value(expected, levels) == function.value(levels), (text, levels)


# SENSE

@pytest.mark.parametrize("text, senses", [
    ("!(A&B)", {"A": "negative_unate", "B": "negative_unate"}),
    ("!(A|B)", {"A": "negative_unate", "B": "negative_unate"}),
    ("A&B", {"A": "positive_unate", "B": "positive_unate"}),
    ("A&!B", {"A": "positive_unate", "B": "negative_unate"}),
    ("A^B", {"A": "non_unate", "B": "non_unate"}),
], ids=["nand", "nor", "and", "and with one inverted", "xor"])
def test_sense_of_two_input_functions(text, senses):
    function = logic.parse(text, "case")
    assert {pin: logic.sense(function, pin, ["A", "B"]) for pin in ("A", "B")} == senses


def test_an_input_the_function_ignores_has_no_sense():
    assert logic.sense(logic.parse("A", "case"), "B", ["A", "B"]) is None
