"""Tests of udtwin.arcs: Liberty function strings and the arcs read from them."""
from __future__ import annotations

import itertools

import pytest

from udtwin.char.arcs import Arc, FunctionError, arcs_of, evaluate, output_level, parse, pin_arcs


def table(fn, names):
    tree = parse(fn)
    return [evaluate(tree, dict(zip(names, v))) for v in itertools.product((0, 1), repeat=len(names))]


def truth(py, names):
    return [int(bool(py(*v))) for v in itertools.product((0, 1), repeat=len(names))]


# parse / evaluate


@pytest.mark.parametrize("fn,py", [
    ("!A", lambda a, b, c: not a),
    ("A'", lambda a, b, c: not a),
    ("A''", lambda a, b, c: a),
    ("(A&B)'", lambda a, b, c: not (a and b)),
    ("A&B", lambda a, b, c: a and b),
    ("A*B", lambda a, b, c: a and b),
    ("A B", lambda a, b, c: a and b),
    ("A B C", lambda a, b, c: a and b and c),
    ("A !B", lambda a, b, c: a and not b),
    ("!A B", lambda a, b, c: (not a) and b),
    ("A' B", lambda a, b, c: (not a) and b),
    ("(A)(B)", lambda a, b, c: a and b),
    ("A|B", lambda a, b, c: a or b),
    ("A+B", lambda a, b, c: a or b),
    ("A^B", lambda a, b, c: a != b),
    ("A|B&C", lambda a, b, c: a or (b and c)),
    ("A&B|C", lambda a, b, c: (a and b) or c),
    ("A B+C", lambda a, b, c: (a and b) or c),
    ("A&(B|C)", lambda a, b, c: a and (b or c)),
    ("!(A|B)&C", lambda a, b, c: (not (a or b)) and c),
    ("A^B|C", lambda a, b, c: (a != b) or c),
    ("A|B^C", lambda a, b, c: a or (b != c)),
    ("A ^ B ^ C", lambda a, b, c: (a ^ b) ^ c),
    ("(A^B)&C", lambda a, b, c: (a != b) and c),
    ("1", lambda a, b, c: True),
    ("0|A", lambda a, b, c: a),
    ("  ( ( A ) )  ", lambda a, b, c: a),
])
def test_parse_and_evaluate(fn, py):
    assert table(fn, ["A", "B", "C"]) == truth(py, ["A", "B", "C"])


@pytest.mark.parametrize("fn,py", [
    ("A&B^C", lambda a, b, c: a and (b != c)),
    ("A^B&C", lambda a, b, c: (a != b) and c),
])
def test_xor_binds_tighter_than_and(fn, py):
    assert table(fn, ["A", "B", "C"]) == truth(py, ["A", "B", "C"])


@pytest.mark.parametrize("fn", ["", "   ", "A &", "& A", "(A", "A)", "A | | B", "A $ B", "A!", "()",
                                "A & (B | )", "!", "A^", "A-B"])
def test_garbled_function_raises(fn):
    with pytest.raises(FunctionError):
        parse(fn)


def test_evaluate_a_name_that_is_not_an_input_raises():
    with pytest.raises(FunctionError, match="not an input"):
        evaluate(parse("A&B"), {"A": 1})
    with pytest.raises(FunctionError):
        output_level("(!A)", {"B": 1})


def test_arcs_of_a_function_naming_a_non_input_raises():
    with pytest.raises(FunctionError, match="nocell_1"):
        arcs_of(["A", "B"], "nocell_1", "(A&D)")


def test_arcs_of_a_garbled_function_raises():
    with pytest.raises(FunctionError):
        arcs_of(["A"], "Y", "(!A")


# arcs_of


def test_inv():
    arcs = arcs_of(["A"], "Y", "(!A)")
    assert arcs == [Arc("A", "Y", "negative_unate", "combinational", ())]
    assert arcs[0].when == "" and arcs[0].sdf_cond == "" and arcs[0].key == "A-Y"


def test_nand3b():
    arcs = arcs_of(["A_N", "B", "C"], "Y", "(A_N) | (!B) | (!C)")
    got = [(a.related_pin, a.timing_sense, a.when, a.sdf_cond) for a in arcs]
    assert got == [
        ("A_N", "positive_unate", "B&C", "B == 1'b1 && C == 1'b1"),
        ("B", "negative_unate", "!A_N&C", "A_N == 1'b0 && C == 1'b1"),
        ("C", "negative_unate", "!A_N&B", "A_N == 1'b0 && B == 1'b1"),
    ]
    assert [a.key for a in arcs] == ["A_N-Y/B&C", "B-Y/!A_N&C", "C-Y/!A_N&B"]


def test_a21oi_b1_has_three_states():
    arcs = arcs_of(["A1", "A2", "B1"], "Y", "(!A1&!B1) | (!A2&!B1)")
    b1 = [a for a in arcs if a.related_pin == "B1"]
    assert [(a.timing_sense, a.when) for a in b1] == [
        ("negative_unate", "!A1&!A2"), ("negative_unate", "!A1&A2"), ("negative_unate", "A1&!A2")]
    assert [(a.related_pin, a.timing_sense, a.when) for a in arcs if a.related_pin != "B1"] == [
        ("A1", "negative_unate", "A2&!B1"), ("A2", "negative_unate", "A1&!B1")]
    assert b1[1].sdf_cond == "A1 == 1'b0 && A2 == 1'b1"


def test_mux2i_select_gives_one_negative_and_one_positive_arc():
    arcs = arcs_of(["A0", "A1", "S"], "Y", "(!A0&!S) | (!A1&S)")
    s = [(a.timing_sense, a.when, a.sdf_cond) for a in arcs if a.related_pin == "S"]
    assert s == [("negative_unate", "!A0&A1", "A0 == 1'b0 && A1 == 1'b1"),
                 ("positive_unate", "A0&!A1", "A0 == 1'b1 && A1 == 1'b0")]
    assert all(a.timing_sense != "non_unate" for a in arcs)
    a0 = [(a.timing_sense, a.when) for a in arcs if a.related_pin == "A0"]
    assert a0 == [("negative_unate", "!A1&!S"), ("negative_unate", "A1&!S")]
    a1 = [(a.timing_sense, a.when) for a in arcs if a.related_pin == "A1"]
    assert a1 == [("negative_unate", "!A0&S"), ("negative_unate", "A0&S")]
    assert len(arcs) == 6


def test_output_level():
    assert output_level("(A_N) | (!B) | (!C)", {"A_N": 0, "B": 1, "C": 1}) == 0
    assert output_level("(A_N) | (!B) | (!C)", {"A_N": 1, "B": 1, "C": 1}) == 1


def test_o21ai_b1_has_three_states():
    arcs = arcs_of(["A1", "A2", "B1"], "Y", "(!A1&!A2) | (!B1)")
    assert [(a.related_pin, a.timing_sense, a.when) for a in arcs] == [
        ("A1", "negative_unate", "!A2&B1"), ("A2", "negative_unate", "!A1&B1"),
        ("B1", "negative_unate", "!A1&A2"), ("B1", "negative_unate", "A1&!A2"), ("B1", "negative_unate", "A1&A2")]
    assert all(a.edges == ("rise", "fall") and a.timing_type == "combinational" for a in arcs)


# three-state outputs


def test_ebufn_arcs_enable_disable_with_when_on_a():
    arcs = arcs_of(["A", "TE_B"], "Z", "(A)", "(TE_B)")
    got = [(a.related_pin, a.timing_type, a.timing_sense, a.when, a.edges) for a in arcs]
    assert got == [
        ("A", "combinational", "positive_unate", "!TE_B", ("rise", "fall")),
        ("TE_B", "three_state_enable", "negative_unate", "!A", ("fall",)),
        ("TE_B", "three_state_disable", "positive_unate", "!A", ("rise",)),
        ("TE_B", "three_state_enable", "negative_unate", "A", ("rise",)),
        ("TE_B", "three_state_disable", "positive_unate", "A", ("fall",)),
    ]
    assert [a.key for a in arcs] == ["A-Z/!TE_B", "TE_B-Z/!A:three_state_enable", "TE_B-Z/!A:three_state_disable",
                                     "TE_B-Z/A:three_state_enable", "TE_B-Z/A:three_state_disable"]
    assert arcs[0].sdf_cond == "TE_B == 1'b0" and arcs[3].sdf_cond == "A == 1'b1"
    assert [a.three_state for a in arcs] == [False, True, True, True, True]


def test_active_high_enable_flips_the_senses():
    # a made-up cell whose output is released while EN is low
    arcs = arcs_of(["A", "EN"], "Z", "(A)", "(!EN)")
    got = [(a.related_pin, a.timing_type, a.timing_sense, a.when, a.edges) for a in arcs]
    assert got == [
        ("A", "combinational", "positive_unate", "EN", ("rise", "fall")),
        ("EN", "three_state_enable", "positive_unate", "!A", ("fall",)),
        ("EN", "three_state_disable", "negative_unate", "!A", ("rise",)),
        ("EN", "three_state_enable", "positive_unate", "A", ("rise",)),
        ("EN", "three_state_disable", "negative_unate", "A", ("fall",)),
    ]


def test_inverting_three_state_drives_the_function_value():
    arcs = arcs_of(["A", "TE_B"], "Z", "(!A)", "(TE_B)")
    enable = {a.when: a.edges for a in arcs if a.timing_type == "three_state_enable"}
    disable = {a.when: a.edges for a in arcs if a.timing_type == "three_state_disable"}
    assert enable == {"!A": ("rise",), "A": ("fall",)}
    assert disable == {"!A": ("fall",), "A": ("rise",)}


def test_three_state_naming_a_non_input_or_garbled_raises():
    with pytest.raises(FunctionError, match="three_state"):
        arcs_of(["A", "TE_B"], "Z", "(A)", "(OE)")
    with pytest.raises(FunctionError):
        arcs_of(["A", "TE_B"], "Z", "(A)", "(TE_B")


def test_pin_arcs_reads_the_kit_pin_records():
    pins = [{"name": "A", "direction": "input"}, {"name": "TE_B", "direction": "input"},
            {"name": "Z", "direction": "output", "function": "(A)", "three_state": "(TE_B)"}]
    assert pin_arcs(pins) == {"Z": arcs_of(["A", "TE_B"], "Z", "(A)", "(TE_B)")}
    pins = [{"name": "A", "direction": "input"}, {"name": "Y", "direction": "output", "function": "(!A)"}]
    assert pin_arcs(pins) == {"Y": arcs_of(["A"], "Y", "(!A)")}
