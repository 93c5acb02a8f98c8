# ----------------------------------------------------------------------------
# test_liberty_reader.py
# Tests for the Liberty parser and table reader
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np
import pytest

from dovet.liberty_reader import (Group, LibertyError, extract_cell, parse_liberty,
                                  parse_liberty_header, table_values)


# ----------------------------------------------------------------------------
# Sample library
# ----------------------------------------------------------------------------

SAMPLE = r'''/* sample library
   for the reader tests */
library ("demo_lib") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";   // trailing comment
    capacitive_load_unit(1.0, "pf");
    bus_naming_style : "%s[%d]";
    comment : "say \"hi\" // not a comment";
    revision : 1.0 ;
    default_wire_load_mode : top;
    lu_table_template ("del_2_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.5");
        index_2("0.001, 0.01, 0.1");
    }
    cell ("demo_inv_1") {
        area : 3.75;
        internal_power () {
            when : "A";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.035, 0.160", \
                           "0.080, 0.100, 0.250");
                }
                rise_power ("power_2") {
                    index_1("0.01, 0.5");
                    values("0.1, 0.2");
                }
                cell_fall ("del_2_3") {
                    values("0.010, 0.025, 0.140", \
                           "0.070, 0.090, 0.230");
                }
            }
        }
        ff ("IQ", "IQ_N") {
            next_state : "D";
        }
    }
    cell ("demo_inv_12") {
        area : 16.0;
        bus (D[3:0]) {
            bus_type : d4;
        }
    }
    operating_conditions ("typ") {
        voltage : 1.8;
    }
}
'''


@pytest.fixture(scope="module")
def sample():
    return parse_liberty(SAMPLE, "demo.lib")


def test_library_attributes(sample):
    assert sample.kind == "library"
    assert sample.name == "demo_lib"
    assert sample.attributes["delay_model"] == "table_lookup"
    assert sample.attributes["time_unit"] == "1ns"
    assert sample.attributes["bus_naming_style"] == "%s[%d]"
    assert sample.attributes["comment"] == 'say "hi" // not a comment'
    assert sample.attributes["revision"] == "1.0"
    assert sample.attributes["default_wire_load_mode"] == "top"


def test_complex_attributes(sample):
    assert sample.complex_values("define") == [["def_sim_opt", "library", "string"]]
    assert sample.complex_values("capacitive_load_unit") == [["1.0", "pf"]]
    assert sample.complex_values("technology") == [["cmos"]]
    assert sample.complex_values("missing") == []


def test_group_names_and_nesting(sample):
    assert [group.kind for group in sample.groups] == [
        "lu_table_template", "cell", "cell", "operating_conditions"]
    cell = sample.get("cell", "demo_inv_1")
    assert cell.attributes["area"] == "3.75"
    assert cell.find("internal_power")[0].name == ""
    assert cell.find("internal_power")[0].attributes == {"when": "A"}
    assert [pin.name for pin in cell.find("pin")] == ["A", "Y"]
    assert cell.get("ff", "IQ, IQ_N").arguments == ["IQ", "IQ_N"]
    assert sample.get("cell", "demo_inv_12").find("bus")[0].name == "D[3:0]"


def test_continued_values(sample):
    timing = sample.get("cell", "demo_inv_1").get("pin", "Y").find("timing")[0]
    rise = timing.get("cell_rise", "del_2_3")
    assert rise.complex_values("values") == [["0.020, 0.035, 0.160", "0.080, 0.100, 0.250"]]
    assert rise.complex_values("index_1") == [["0.01, 0.5"]]


def test_group_lines(sample):
    assert sample.line == 3
    assert sample.get("cell", "demo_inv_1").line == 19
    assert sample.get("cell", "demo_inv_1").get("pin", "Y").line == 28


def test_find_and_get(sample):
    assert len(sample.find("cell")) == 2
    assert sample.find("cell", "demo_inv_12")[0].attributes["area"] == "16.0"
    assert sample.find("pin") == []
    with pytest.raises(LibertyError, match="0 cell"):
        sample.get("cell", "nokit_inv_1")
    doubled = parse_liberty('library (x) { pin (A) { } pin (A) { } }')
    with pytest.raises(LibertyError, match="2 pin"):
        doubled.get("pin", "A")


def test_repeated_attribute_with_same_value():
    library = parse_liberty('library (x) { pin (A) { always_on : true; always_on : true; } }')
    assert library.get("pin", "A").attributes == {"always_on": "true"}


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_two_dimensional_table(sample):
    timing = sample.get("cell", "demo_inv_1").get("pin", "Y").find("timing")[0]
    index_1, index_2, values = table_values(timing.get("cell_rise", "del_2_3"))
    np.testing.assert_array_equal(index_1, [0.01, 0.5])
    np.testing.assert_array_equal(index_2, [0.001, 0.01, 0.1])
    np.testing.assert_array_equal(values, [[0.020, 0.035, 0.160], [0.080, 0.100, 0.250]])


def test_one_dimensional_table(sample):
    timing = sample.get("cell", "demo_inv_1").get("pin", "Y").find("timing")[0]
    index_1, index_2, values = table_values(timing.get("rise_power", "power_2"))
    np.testing.assert_array_equal(index_1, [0.01, 0.5])
    assert index_2 is None
    np.testing.assert_array_equal(values, [0.1, 0.2])


def test_table_indices_from_template(sample):
    timing = sample.get("cell", "demo_inv_1").get("pin", "Y").find("timing")[0]
    fall = timing.get("cell_fall", "del_2_3")
    with pytest.raises(LibertyError, match="no index_1"):
        table_values(fall)
    index_1, index_2, values = table_values(fall, sample.get("lu_table_template", "del_2_3"))
    np.testing.assert_array_equal(index_2, [0.001, 0.01, 0.1])
    assert values.shape == (2, 3)


def table(body):
    return parse_liberty("cell_rise (t) {\n" + body + "\n}", "table.lib")


@pytest.mark.parametrize("body, message", [
    ('index_1("1, 2"); index_2("1, 2, 3"); values("1, 2, 3");',            "expected 2 rows of 3"),
    ('index_1("1, 2"); index_2("1, 2, 3"); values("1, 2, 3", "4, 5");',    "expected 2 rows of 3"),
    ('index_1("1, 2"); index_2("1, 2"); values("1, 2, 3", "4, 5, 6");',    "expected 2 rows of 2"),
    ('index_1("1, 2, 3"); values("1, 2");',                                "expected one row of 3"),
    ('index_1("1, 2"); values("1, 2", "3, 4");',                           "expected one row of 2"),
    ('index_1("1, 2"); values("1, x");',                                   "'x', not a number"),
    ('index_1("1, 2"); values("1, 2"); values("1, 2");',                   "values 2 times"),
    ('index_1("1, 2"); index_1("1, 2"); values("1, 2");',                  "index_1 2 times"),
    ('index_1("1, 2");',                                                   "values 0 times"),
    ('index_1("1"); index_2("1"); index_3("1"); values("1");',             "index_3"),
])
def test_table_shape_errors(body, message):
    with pytest.raises(LibertyError) as error:
        table_values(table(body))
    assert message in str(error.value)


def test_table_error_names_the_line():
    text = ('library (x) {\n'
            '  cell (c) {\n'
            '    cell_rise (t) {\n'
            '      index_1("1, 2");\n'
            '      values("1");\n'
            '    }\n'
            '  }\n'
            '}\n')
    group = parse_liberty(text, "short.lib").get("cell", "c").get("cell_rise", "t")
    with pytest.raises(LibertyError, match=r"^short\.lib:3: "):
        table_values(group)


# ----------------------------------------------------------------------------
# Syntax errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, line, message", [
    # unbalanced braces
    ("library (x) {\n  cell (c) {\n    area : 1;\n}\n",                 5, "unclosed library group 'x'"),
    ("library (x) {\n  cell (c) {\n    area : 1;\n",                    4, "unclosed cell group 'c'"),
    ("library (x) {\n  area : 1;\n}\n}\n",                              4, "after the top group"),
    ("library (x) {\n  cell (c) \n    area : 1;\n  }\n}\n",             3, "expected ';' or '{'"),
    # missing semicolons
    ("library (x) {\n  area : 1\n  time_unit : \"1ns\";\n}\n",          3, "expected ';' after attribute area"),
    ("library (x) {\n  index_1(\"1, 2\")\n  area : 1;\n}\n",            3, "expected ';' or '{'"),
    # unterminated string
    ("library (x) {\n  time_unit : \"1ns;\n}\n",                        2, "unterminated string"),
    # unterminated comment
    ("library (x) {\n  /* open\n  area : 1;\n}\n",                      2, "unterminated comment"),
    # unexpected tokens
    ("library (x) {\n  area : : 1;\n}\n",                               2, "expected a value for area"),
    ("library (x) {\n  \"area\" : 1;\n}\n",                             2, "expected an attribute or group"),
    ("library (x) {\n  area = 1;\n}\n",                                 2, "expected ':' or '('"),
    ("library (x) {\n  area : 1 2;\n}\n",                               2, "expected ';' after attribute area"),
    ("library (x) {\n  define(a,,b);\n}\n",                             2, "expected an argument"),
    ("library (x) {\n  define(a b);\n}\n",                              2, "expected ',' or ')'"),
    ("library (x) {\n  define(a,b,);\n}\n",                             2, "expected an argument"),
    ("library (x) {\n  area : 1 \\ ;\n}\n",                             2, "stray backslash"),
    ("library (x) {\n  pin (D[3:0) { }\n}\n",                           2, "unbalanced '['"),
    ("library x {\n}\n",                                                1, "expected '('"),
    # text after the top group
    ("library (x) {\n}\nlibrary (y) {\n}\n",                            3, "after the top group"),
    ("library (x) {\n}\n;\n",                                           3, "after the top group"),
    # nothing at all
    ("/* empty */\n\n",                                                 3, "expected a group"),
])
def test_syntax_errors(text, line, message):
    with pytest.raises(LibertyError) as error:
        parse_liberty(text, "bad.lib")
    assert str(error.value).startswith(f"bad.lib:{line}: ")
    assert message in str(error.value)


def test_line_count_includes_continuations_and_comments():
    text = ('library (x) {\n  values("1", \\\n    "2");\n  /* two\n  lines */\n'
            '  // one line\n  area : 1\n}\n')
    with pytest.raises(LibertyError, match=r"^bad\.lib:8: "):
        parse_liberty(text, "bad.lib")


def test_string_continued_inside_quotes():
    library = parse_liberty('library (x) {\n  values("1, 2, \\\n  3");\n}\n')
    assert library.complex_values("values") == [["1, 2,   3"]]


# ----------------------------------------------------------------------------
# Header and single cell
# ----------------------------------------------------------------------------

def test_header_stops_at_first_cell():
    header = parse_liberty_header(SAMPLE, "demo.lib")
    assert header.kind == "library"
    assert header.attributes["time_unit"] == "1ns"
    assert [group.kind for group in header.groups] == ["lu_table_template"]
    assert header.find("cell") == []
    assert header.find("operating_conditions") == []


def test_header_ignores_errors_past_first_cell():
    text = SAMPLE.replace('area : 16.0;', 'area : 16.0')
    assert parse_liberty_header(text).attributes["delay_model"] == "table_lookup"
    with pytest.raises(LibertyError):
        parse_liberty(text)


def test_extract_cell_matches_full_parse(sample):
    cell = extract_cell(SAMPLE, "demo_inv_1", "demo.lib")
    assert cell == sample.get("cell", "demo_inv_1")
    assert cell.line == 19


def test_extract_cell_exact_name(sample):
    cell = extract_cell(SAMPLE, "demo_inv_12", "demo.lib")
    assert cell == sample.get("cell", "demo_inv_12")


def test_extract_cell_missing():
    with pytest.raises(LibertyError, match="nokit_inv_1 not found"):
        extract_cell(SAMPLE, "nokit_inv_1", "demo.lib")


def test_extract_cell_defined_twice():
    text = SAMPLE.replace('cell ("demo_inv_12")', 'cell ("demo_inv_1")')
    with pytest.raises(LibertyError, match="defined twice"):
        extract_cell(text, "demo_inv_1", "demo.lib")


def test_extract_cell_reports_syntax_error_line():
    text = SAMPLE.replace("area : 3.75;", "area : 3.75")
    with pytest.raises(LibertyError, match=r"^demo\.lib:21: "):
        extract_cell(text, "demo_inv_1", "demo.lib")


def test_extract_cell_ignores_longer_names():
    text = 'library (x) {\n  test_cell (demo) { }\n  cell (demo) {\n    area : 2;\n  }\n}\n'
    cell = extract_cell(text, "demo")
    assert cell.attributes == {"area": "2"}
    assert cell.line == 3


# ----------------------------------------------------------------------------
# Commented cells and a library left open
# ----------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases" / "liberty"


def case(name: str) -> tuple[str, str]:
    path = CASES / name
    return path.read_text(), str(path)


def test_commented_cells_are_passed_over():
    text, source = case("commented_cell.lib")
    cell = extract_cell(text, "case_inv", source)
    assert cell.line == 41
    assert cell.attributes["area"] == "3.75"
    assert [pin.name for pin in cell.find("pin")] == ["A", "Y"]
    assert cell == parse_liberty(text, source).get("cell", "case_inv")


def test_header_runs_past_commented_cells():
    text, source = case("commented_cell.lib")
    header = parse_liberty_header(text, source)
    assert header.attributes["nom_voltage"] == "1.8"
    assert header.attributes["comment"] == "cell (case_inv) { area : 6.0; }"
    assert header.find("cell") == []


@pytest.mark.parametrize("hidden", ['/* cell ("demo_inv_1") {\n  area : 9.0;\n} */',
                                    "// cell (demo_inv_1) { area : 9.0; }",
                                    'comment : "cell (demo_inv_1) { area : 9.0; }";'],
                         ids=["block_comment", "line_comment", "string"])
def test_cell_only_in_a_comment_is_not_found(hidden):
    text = f"library (x) {{\n  {hidden}\n}}\n"
    with pytest.raises(LibertyError, match="demo_inv_1 not found"):
        extract_cell(text, "demo_inv_1", "hidden.lib")


READERS = {
    "full":       parse_liberty,
    "header":     parse_liberty_header,
    "first_cell": lambda text, source: extract_cell(text, "case_inv", source),
    "last_cell":  lambda text, source: extract_cell(text, "case_buf", source),
}


@pytest.mark.parametrize("read", READERS.values(), ids=READERS.keys())
def test_unclosed_library_fails(read):
    text, source = case("unclosed_library.lib")
    end = text.count("\n") + 1
    with pytest.raises(LibertyError) as error:
        read(text, source)
    assert str(error.value) == (f"{source}:{end}: unclosed library group 'case_unclosed' "
                                f"(opened at line 6) at end of file")


@pytest.mark.parametrize("tail", ["    /* } */\n", '    comment : "}";\n', "    // }\n"],
                         ids=["block_comment", "string", "line_comment"])
@pytest.mark.parametrize("read", READERS.values(), ids=READERS.keys())
def test_brace_out_of_code_does_not_close(read, tail):
    text, source = case("unclosed_library.lib")
    with pytest.raises(LibertyError, match="unclosed library group 'case_unclosed'"):
        read(text + tail, source)


@pytest.mark.parametrize("read", READERS.values(), ids=READERS.keys())
def test_inner_group_left_open_fails(read):
    text, source = case("unclosed_library.lib")
    cut = text[:text.rindex("        }\n    }\n")]
    end = cut.count("\n") + 1
    with pytest.raises(LibertyError, match=rf"^{re.escape(source)}:{end}: unclosed .*group"):
        read(cut, source)


@pytest.mark.parametrize("inserted, line, message", [
    ("    }\n",               54, "unexpected '}' after the top group"),
    ("    /* open\n",         53, "unterminated comment"),
    ('    comment : "open\n', 53, "unterminated string"),
], ids=["early_close", "open_comment", "open_string"])
@pytest.mark.parametrize("read", [READERS["full"], READERS["header"], READERS["first_cell"]],
                         ids=["full", "header", "first_cell"])
def test_text_past_the_cells_is_checked(read, inserted, line, message):
    text, source = case("commented_cell.lib")
    closing = text.rindex("}")
    with pytest.raises(LibertyError) as error:
        read(text[:closing] + inserted + text[closing:], source)
    assert str(error.value).startswith(f"{source}:{line}: ")
    assert message in str(error.value)


# ----------------------------------------------------------------------------
# Kit file
# ----------------------------------------------------------------------------

KIT_LIBRARY = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                           "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")

INV_1_CELL_RISE_FIRST_ROW = [0.0203433, 0.0255806, 0.0388749, 0.0728467,
                             0.1628902, 0.4016502, 1.0383745]


@pytest.fixture(scope="module")
def kit_text():
    with open(KIT_LIBRARY, encoding="utf-8") as handle:
        return handle.read()


@pytest.fixture(scope="module")
def kit_library(kit_text):
    return parse_liberty(kit_text, KIT_LIBRARY)


def inv_1_cell_rise(cell: Group) -> Group:
    timing = cell.get("pin", "Y").find("timing")
    assert len(timing) == 1
    return timing[0].get("cell_rise", "del_1_7_7")


def test_kit_file_parses(kit_library):
    library = kit_library
    assert library.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert len(library.find("cell")) == 428


def test_kit_inverter_table(kit_library):
    library = kit_library
    cell = library.get("cell", "sky130_fd_sc_hd__inv_1")
    assert cell.get("pin", "Y").attributes["function"] == "(!A)"
    index_1, index_2, values = table_values(inv_1_cell_rise(cell))
    assert values.shape == (7, 7)
    assert index_1[0] == 0.01 and index_1[-1] == 1.5
    assert index_2[0] == 0.0005 and index_2[-1] == 0.181284
    np.testing.assert_array_equal(values[0], INV_1_CELL_RISE_FIRST_ROW)
    assert values[6][6] == 1.6968695


def test_kit_header(kit_text):
    header = parse_liberty_header(kit_text, KIT_LIBRARY)
    assert header.attributes["time_unit"] == "1ns"
    assert header.attributes["delay_model"] == "table_lookup"
    assert header.complex_values("capacitive_load_unit") == [["1.0000000000", "pf"]]
    assert header.get("operating_conditions", "tt_025C_1v80").attributes["voltage"] == "1.8000000000"
    assert header.find("cell") == []


def test_kit_extract_cell_matches_full_parse(kit_text, kit_library):
    library = kit_library
    cell  = extract_cell(kit_text, "sky130_fd_sc_hd__inv_1", KIT_LIBRARY)
    assert cell == library.get("cell", "sky130_fd_sc_hd__inv_1")
    np.testing.assert_array_equal(table_values(inv_1_cell_rise(cell))[2][0],
                                  INV_1_CELL_RISE_FIRST_ROW)
