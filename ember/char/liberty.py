"""Liberty writer and reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ember.char import CharError
from ember.char.grid import LOADS, SLEWS
from ember.char.measure import DELAY_LEVEL, SLEW_HIGH, SLEW_LOW

DELAY_TEMPLATE = "ember_delay_5x5"
ENERGY_TEMPLATE = "ember_energy_5x5"
CONSTRAINT_TEMPLATE = "ember_constraint_3x3"
PULSE_TEMPLATE = "ember_pulse_3"
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass
class Timing:
    pin: str
    output: str
    sense: str
    when: str
    tables: dict            # name -> rows of values, ns
    power: dict             # name -> rows of values, pJ
    kind: str = "combinational"


@dataclass
class Constraint:
    pin: str
    related: str
    kind: str               # setup_falling, hold_falling or min_pulse_width
    tables: dict            # rise_constraint and fall_constraint -> rows, ns
    slews: tuple            # constrained pin's, and the related pin's for a 3 x 3 table


@dataclass
class Cell:
    name: str
    area: float
    inputs: dict            # pin -> (rise, fall) capacitance, pF
    functions: dict         # output -> Liberty function
    timings: list = field(default_factory=list)
    leakage: list = field(default_factory=list)     # (when, pW)
    physical: bool = False
    latch: dict = None      # state, inverted, enable, data_in
    constraints: list = field(default_factory=list)


def _number(value):
    return f"{value:.6g}"


def _index(values):
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _table(name, template, rows, indent, index_1=SLEWS, index_2=LOADS):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f"{pad}  index_1 ({_index(index_1)});"]
    if index_2:
        lines.append(f"{pad}  index_2 ({_index(index_2)});")
    lines += [f"{pad}  values ( \\"]
    body = [f'{pad}    "{", ".join(_number(value) for value in row)}"' for row in rows]
    lines += [line + ", \\" for line in body[:-1]] + [body[-1] + " \\"]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def _cell(cell):
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(cell.area)};"]
    if cell.physical:
        lines += ["    dont_touch : true;", "    dont_use : true;", "  }"]
        return lines
    if cell.leakage:
        mean = sum(value for _, value in cell.leakage) / len(cell.leakage)
        lines.append(f"    cell_leakage_power : {_number(mean)};")
    for when, value in cell.leakage:
        lines += ["    leakage_power () {", f"      value : {_number(value)};",
                  f'      when : "{when}";', "    }"]
    enable = cell.latch["enable"] if cell.latch else None
    for pin, (rise, fall) in cell.inputs.items():
        lines += [f"    pin ({pin}) {{", '      direction : "input";']
        if pin == enable:
            lines.append("      clock : true;")
        lines += [f"      capacitance : {_number((rise + fall) / 2)};",
                  f"      rise_capacitance : {_number(rise)};",
                  f"      fall_capacitance : {_number(fall)};",
                  f"      max_transition : {_number(SLEWS[-1])};"]
        for constraint in (item for item in cell.constraints if item.pin == pin):
            lines += _constraint(constraint)
        lines.append("    }")
    for output, function in cell.functions.items():
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{function}";',
                  f"      max_capacitance : {_number(LOADS[-1])};"]
        for timing in (timing for timing in cell.timings if timing.output == output):
            lines += ["      timing () {", f'        related_pin : "{timing.pin}";',
                      f"        timing_sense : {timing.sense};",
                      f"        timing_type : {timing.kind};"]
            if timing.when:
                lines += [f'        when : "{timing.when}";', f'        sdf_cond : "{timing.when}";']
            for name in TIMING_TABLES:
                lines += _table(name, DELAY_TEMPLATE, timing.tables[name], 8)
            lines.append("      }")
        for timing in (timing for timing in cell.timings if timing.output == output):
            lines += ["      internal_power () {", f'        related_pin : "{timing.pin}";']
            if timing.when:
                lines.append(f'        when : "{timing.when}";')
            for name in POWER_TABLES:
                lines += _table(name, ENERGY_TEMPLATE, timing.power[name], 8)
            lines.append("      }")
        lines.append("    }")
    if cell.latch:
        latch = cell.latch
        lines += [f"    latch ({latch['state']}, {latch['inverted']}) {{",
                  f'      enable : "{latch["enable"]}";',
                  f'      data_in : "{latch["data_in"]}";',
                  "    }"]
    lines.append("  }")
    return lines


def _constraint(constraint):
    lines = ["      timing () {", f'        related_pin : "{constraint.related}";',
             f"        timing_type : {constraint.kind};"]
    if len(constraint.slews) == 2:
        template, index_1, index_2 = CONSTRAINT_TEMPLATE, *constraint.slews
    else:
        template, index_1, index_2 = PULSE_TEMPLATE, constraint.slews[0], None
    for name in ("rise_constraint", "fall_constraint"):
        if name in constraint.tables:
            lines += _table(name, template, constraint.tables[name], 8, index_1, index_2)
    lines.append("      }")
    return lines


def text(corner, cells, comment):
    """A whole Liberty library for one corner."""
    name = corner.library
    lines = [f"/* {comment} */", "", f"library ({name}) {{",
             '  comment : "ember-carry standard cells for IHP SG13G2, characterised in ngspice";',
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0.002;",
             "  default_input_pin_cap : 0.002;",
             "  default_output_pin_cap : 0;",
             f"  default_max_transition : {_number(SLEWS[-1])};",
             "  in_place_swap_mode : match_footprint;"]
    for edge in ("fall", "rise"):
        lines.append(f"  input_threshold_pct_{edge} : {_number(DELAY_LEVEL * 100)};")
    for edge in ("fall", "rise"):
        lines.append(f"  output_threshold_pct_{edge} : {_number(DELAY_LEVEL * 100)};")
    for edge in ("fall", "rise"):
        lines.append(f"  slew_lower_threshold_pct_{edge} : {_number(SLEW_LOW * 100)};")
    for edge in ("fall", "rise"):
        lines.append(f"  slew_upper_threshold_pct_{edge} : {_number(SLEW_HIGH * 100)};")
    lines += ["  slew_derate_from_library : 1;",
              "  nom_process : 1;",
              f"  nom_temperature : {_number(corner.temp)};",
              f"  nom_voltage : {_number(corner.vdd)};",
              f"  operating_conditions ({name}) {{",
              "    process : 1;",
              f"    temperature : {_number(corner.temp)};",
              f"    voltage : {_number(corner.vdd)};",
              "  }",
              f"  default_operating_conditions : {name};",
              f"  lu_table_template ({DELAY_TEMPLATE}) {{",
              "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({_index(SLEWS)});",
              f"    index_2 ({_index(LOADS)});",
              "  }",
              f"  power_lut_template ({ENERGY_TEMPLATE}) {{",
              "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({_index(SLEWS)});",
              f"    index_2 ({_index(LOADS)});",
              "  }"]
    constraints = [item for cell in cells for item in cell.constraints]
    squares = [item.slews for item in constraints if len(item.slews) == 2]
    singles = [item.slews for item in constraints if len(item.slews) == 1]
    if squares:
        lines += [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
                  "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  f"    index_1 ({_index(squares[0][0])});",
                  f"    index_2 ({_index(squares[0][1])});",
                  "  }"]
    if singles:
        lines += [f"  lu_table_template ({PULSE_TEMPLATE}) {{",
                  "    variable_1 : constrained_pin_transition;",
                  f"    index_1 ({_index(singles[0][0])});",
                  "  }"]
    for cell in cells:
        lines += _cell(cell)
    lines += ["}"]
    return "\n".join(lines) + "\n"


# reader: the group and attribute structure of any Liberty file

_LEXEME = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))',
                     re.S)


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, argument=None):
        return [group for group in self.groups
                if group.kind == kind and (argument is None or group.arguments[:1] == [argument])]

    def one(self, kind, argument=None):
        found = self.find(kind, argument)
        if len(found) != 1:
            what = f"{kind} ({argument})" if argument else kind
            raise CharError(f"{self.kind} ({', '.join(self.arguments)}) holds {len(found)} "
                            f"{what} groups, not one")
        return found[0]


def _lex(source, name):
    tokens = []
    position = 0
    while position < len(source):
        match = _LEXEME.match(source, position)
        if not match or match.end() == position:
            if source[position:].strip() == "":
                break
            raise CharError(f"{name}: cannot read Liberty at character {position}")
        position = match.end()
        comment, string, _, punctuation, word = match.groups()
        if string is not None:
            tokens.append(("string", string[1:-1]))
        elif punctuation is not None:
            tokens.append((punctuation, punctuation))
        elif word is not None:
            tokens.append(("word", word))
    return tokens


def parse(source, name="Liberty"):
    """The top group of a Liberty text."""
    tokens = _lex(source, name)
    position = 0

    def expect(kind):
        nonlocal position
        if position >= len(tokens) or tokens[position][0] != kind:
            found = tokens[position][1] if position < len(tokens) else "the end"
            raise CharError(f"{name}: expected {kind!r}, found {found!r}")
        position += 1
        return tokens[position - 1][1]

    def values():
        nonlocal position
        found = []
        while position < len(tokens) and tokens[position][0] != ")":
            kind, value = tokens[position]
            if kind in ("string", "word"):
                found.append(value)
            elif kind != ",":
                raise CharError(f"{name}: unexpected {value!r} in a list")
            position += 1
        expect(")")
        return found

    def group(kind, arguments):
        nonlocal position
        result = Group(kind, arguments)
        while True:
            if position >= len(tokens):
                raise CharError(f"{name}: group {kind} is not closed")
            if tokens[position][0] == "}":
                position += 1
                return result
            key = expect("word")
            if position < len(tokens) and tokens[position][0] == ":":
                position += 1
                kind_, value = tokens[position]
                if kind_ not in ("string", "word"):
                    raise CharError(f"{name}: attribute {key} has no value")
                position += 1
                expect(";")
                result.attributes[key] = value
            else:
                expect("(")
                listed = values()
                if position < len(tokens) and tokens[position][0] == "{":
                    position += 1
                    result.groups.append(group(key, listed))
                else:
                    if position < len(tokens) and tokens[position][0] == ";":
                        position += 1
                    result.attributes[key] = listed

    kind = expect("word")
    expect("(")
    arguments = values()
    expect("{")
    top = group(kind, arguments)
    return top


def read(path):
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise CharError(f"cannot read the Liberty file {path}: {error.strerror}") from error
    return parse(source, str(path))


def numbers(value, where):
    """Floats of an index or a values attribute."""
    try:
        return [[float(word) for word in row.replace(",", " ").split()] for row in value]
    except (ValueError, AttributeError) as error:
        raise CharError(f"{where}: cannot read the numbers {value!r}") from error


def _default_arc(library, cell, pin, output, table, where):
    group = library.one("cell", cell).one("pin", output)
    kind = "timing" if table in TIMING_TABLES else "internal_power"
    matches = [timing for timing in group.find(kind)
               if timing.attributes.get("related_pin") == pin and "when" not in timing.attributes]
    if len(matches) != 1:
        raise CharError(f"{where}: {len(matches)} default arcs, not one")
    return matches[0].one(table)


def nominal(library, cell, pin, output, table, slew, load):
    """A table's value at one grid point of the default arc, in ns or pJ."""
    where = f"{library.arguments[0]}, {cell} {pin} to {output}, {table}"
    slews, loads, rows = arc_table(library, cell, pin, output, table)
    try:
        row, column = slews.index(slew), loads.index(load)
    except ValueError as error:
        raise CharError(f"{where}: ({slew}, {load}) is not on the grid") from error
    return rows[row][column]


def arc_table(library, cell, pin, output, name):
    """A whole slew-by-load table of the default arc: (slews, loads, rows),
    in ns, pF and ns or pJ."""
    where = f"{library.arguments[0]}, {cell} {pin} to {output}, {name}"
    found = _default_arc(library, cell, pin, output, name, where)
    missing = [key for key in ("index_1", "index_2", "values") if key not in found.attributes]
    if missing:
        raise CharError(f"{where}: the table has no {' or '.join(missing)}")
    slews = numbers(found.attributes["index_1"], where)
    loads = numbers(found.attributes["index_2"], where)
    rows = numbers(found.attributes["values"], where)
    if len(slews) != 1 or len(loads) != 1:
        raise CharError(f"{where}: an index holds {len(slews)} and {len(loads)} lists, not one")
    slews, loads = slews[0], loads[0]
    shape = [len(row) for row in rows]
    if len(rows) != len(slews) or any(length != len(loads) for length in shape):
        raise CharError(f"{where}: rows of {shape} values for a {len(slews)} x {len(loads)} index")
    return slews, loads, rows


@dataclass(frozen=True)
class Mismatch:
    slew: float         # ns
    load: float         # pF
    rise: float         # ns, cell_rise
    fall: float         # ns, cell_fall

    @property
    def difference(self):
        """ns, rise minus fall"""
        return self.rise - self.fall


# Magnitudes within a femtosecond of each other are a tie, because Liberty
# keeps no finer digit of a delay below 1 ns. A tie goes to the point that
# comes first in the table: the smaller slew, then the smaller load.
TIE = 1e-6


def largest_mismatch(library, cell, pin, output):
    """The grid point of the default arc with the largest magnitude of
    cell_rise minus cell_fall."""
    slews, loads, rises = arc_table(library, cell, pin, output, "cell_rise")
    fall_slews, fall_loads, falls = arc_table(library, cell, pin, output, "cell_fall")
    if (slews, loads) != (fall_slews, fall_loads):
        raise CharError(f"{library.arguments[0]}, {cell} {pin} to {output}: cell_rise and "
                        "cell_fall have different indices")
    worst = None
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            found = Mismatch(slew, load, rises[row][column], falls[row][column])
            if worst is None or abs(found.difference) > abs(worst.difference) + TIE:
                worst = found
    return worst
