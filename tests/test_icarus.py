"""The full adders against the kit adder in Icarus"""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from ember import kit
from ember.cells import fadb
from ember.char import liberty
from ember.sizing import pattern
from ember.views import verilog

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
ADDERS = ("ember_fadb_1", "ember_famir_1")
REFERENCE = CASES / "kit_adder.v"
KIT_MODELS = "libs.ref/sg13g2_stdcell/verilog"
KIT_FILES = ("sg13g2_udp.v", "sg13g2_stdcell.v")
SETTLE_NS = 5
TRANSITIONS = 64

MISMATCH = re.compile(r"mismatch step (?P<step>\d+) ABC (?P<before>[01]{3}) to (?P<after>[01]{3}) "
                      r"cell S=(?P<s_cell>[01xz]) CO=(?P<co_cell>[01xz]) "
                      r"kit S=(?P<s_kit>[01xz]) CO=(?P<co_kit>[01xz])$")
RESULT = re.compile(r"result transitions (\d+) mismatches (\d+)$")


def bench_text(states, cell):
    loads = "\n".join(f"    states[{index}] = 3'b{''.join(map(str, state))};"
                      for index, state in enumerate(states))
    last = len(states) - 1
    return f"""`timescale 1ns/1ps
module adder_vs_kit;
  reg A, B, CI;
  wire s_cell, co_cell, s_kit, co_kit;
  wire [1:0] total = A + B + CI;
  reg [2:0] states [0:{last}];
  integer step, mismatches;

  {cell} adder (.A(A), .B(B), .CI(CI), .S(s_cell), .CO(co_cell));
  kit_adder kit (.A(A), .B(B), .CI(CI), .S(s_kit), .CO(co_kit));

  initial begin
{loads}
    mismatches = 0;
    {{A, B, CI}} = states[0];
    #{SETTLE_NS};
    for (step = 1; step <= {last}; step = step + 1) begin
      {{A, B, CI}} = states[step];
      #{SETTLE_NS};
      if (^{{s_cell, co_cell, s_kit, co_kit}} === 1'bx || s_cell !== s_kit || co_cell !== co_kit
          || {{co_kit, s_kit}} !== total) begin
        mismatches = mismatches + 1;
        $display("mismatch step %0d ABC %b to %b cell S=%b CO=%b kit S=%b CO=%b", step,
                 states[step - 1], states[step], s_cell, co_cell, s_kit, co_kit);
      end
    end
    $display("result transitions %0d mismatches %0d", step - 1, mismatches);
  end
endmodule
"""


def run_against_kit(verilog_path, cell="ember_fadb_1"):
    """Mismatches of a full-adder model against the kit adder over the 64-transition pattern."""
    verilog_path = Path(verilog_path)
    if not verilog_path.is_file():
        pytest.fail(f"no Verilog model at {verilog_path}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the Icarus check cannot run")
    models = [kit.root() / KIT_MODELS / name for name in KIT_FILES]
    for path in models:
        if not path.is_file():
            pytest.fail(f"the kit has no Verilog models at {path}")

    # check the pattern before it is simulated
    states = pattern.circuit(3)
    steps = set(pattern.transitions(states))
    assert len(states) == TRANSITIONS + 1 and len(steps) == TRANSITIONS

    with tempfile.TemporaryDirectory(prefix="icarus_") as folder:
        bench = Path(folder) / "adder_vs_kit.v"
        bench.write_text(bench_text(states, cell))
        simulation = Path(folder) / "adder_vs_kit.vvp"

        # compile with specify delays, which Icarus otherwise drops
        # The kit models need no defines. Their only `ifdef is DISPLAY_HOLD, which adds
        # a pull mode to the sg13g2_sighold bus keeper and is left unset.
        command = ["iverilog", "-g2012", "-gspecify", "-s", "adder_vs_kit", "-o", str(simulation),
                   str(bench), str(verilog_path), str(REFERENCE), *map(str, models)]
        print(" ".join(command))
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=120)
        if compiled.returncode != 0:
            pytest.fail(f"iverilog failed ({compiled.returncode}):\n{compiled.stderr}")

        # accept warnings from the kit models only
        # Icarus cannot hold the kit's ifnone edge paths and timing checks and says so per
        # line. Every kit path delay is 0.0 and the adder cells have no timing checks, so
        # the simulated logic is unchanged.
        warnings = [line for line in compiled.stderr.splitlines() if line.strip()]
        foreign = [line for line in warnings
                   if not any(line.startswith(str(path) + ":") for path in models)]
        print(f"iverilog: {len(warnings) - len(foreign)} warnings on the kit models")
        if foreign:
            pytest.fail("iverilog warned outside the kit models:\n" + "\n".join(foreign))

        # simulate
        ran = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True,
                             timeout=120)
        if ran.returncode != 0 or ran.stderr.strip():
            pytest.fail(f"vvp failed ({ran.returncode}):\n{ran.stdout}{ran.stderr}")

    # read every line, refusing any that is not understood
    mismatches = []
    results = []
    for line in ran.stdout.splitlines():
        print(line)
        if not line.strip():
            continue
        if found := MISMATCH.match(line):
            mismatches.append(found.groupdict())
        elif found := RESULT.match(line):
            results.append((int(found.group(1)), int(found.group(2))))
        else:
            pytest.fail(f"cannot read the simulation line {line!r}")
    if len(results) != 1:
        pytest.fail(f"the simulation gave {len(results)} result lines, not one")
    transitions, count = results[0]
    assert transitions == TRANSITIONS, f"{transitions} transitions run, not {TRANSITIONS}"
    assert count == len(mismatches), f"{count} mismatches counted, {len(mismatches)} printed"
    return mismatches


def written_model(folder):
    """The model the characteriser writes, with path delays from the case Liberty."""
    text = verilog.text(fadb, liberty.read(CASES / "verilog_fadb_arcs.lib"))
    assert "specify" in text
    path = folder / "ember_fadb_1.v"
    path.write_text(text)
    return path


def test_pattern_takes_every_step_once():
    states = pattern.circuit(3)
    steps = pattern.transitions(states)
    print(" ".join("".join(map(str, state)) for state in states))
    assert len(steps) == TRANSITIONS
    every = pattern.states(3)
    assert len(every) == 8
    assert set(steps) == {(first, second) for first in every for second in every}


@pytest.mark.parametrize("cell", ADDERS)
def test_committed_model_matches_kit_adder(cell):
    model = ROOT / "verilog" / f"{cell}.v"
    if not model.is_file():
        pytest.fail(f"{model.relative_to(ROOT)} is missing; the characteriser (make lib) writes it")
    text = model.read_text()
    assert f"module {cell} (A, B, CI, S, CO);" in text
    assert "specify" in text, f"{model.relative_to(ROOT)} has no path delays"
    mismatches = run_against_kit(model, cell)
    assert not mismatches


def test_written_model_matches_kit_adder(tmp_path):
    mismatches = run_against_kit(written_model(tmp_path))
    assert not mismatches


def test_wrong_carry_is_found(tmp_path):
    path = written_model(tmp_path)
    text = path.read_text()
    carry = re.search(r"^  assign CO = .*;$", text, re.M)
    assert carry, "no carry assignment in the written model"
    path.write_text(text.replace(carry.group(0), "  assign CO = A & B;"))
    print("planted CO = A & B")

    # CO = A & B is wrong only in 011 and 101, and each state ends eight steps
    mismatches = run_against_kit(path)
    assert len(mismatches) == 16
    assert all(found["s_cell"] == found["s_kit"] for found in mismatches)
    assert {found["after"] for found in mismatches} == {"011", "101"}


def test_outputs_later_than_the_wait_are_found(tmp_path):
    path = written_model(tmp_path)
    late = re.sub(r"= \([0-9.]+, [0-9.]+\);", f"= ({SETTLE_NS * 4}.0, {SETTLE_NS * 4}.0);",
                  path.read_text())
    path.write_text(late)
    print(f"every path delay set to {SETTLE_NS * 4} ns, past the {SETTLE_NS} ns wait")
    assert run_against_kit(path)
