"""ember_inv_1 figures against hand calculations and second simulations"""

import re
from pathlib import Path

import pytest

from ember.char import CharError, corners, grid, liberty, spice
from ember.char.measure import SLEW_HIGH, SLEW_LOW

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build/extracted/ember_inv_1.spice"
LIBERTY = ROOT / "build/lib/ember_tt_1p20V_25C.lib"

# velocity-saturation index of the alpha-power law for a short channel
ALPHA = 1.3
# threshold by constant current: 0.1 uA times W / L
THRESHOLD_CURRENT = 0.1e-6
_VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


@pytest.fixture(scope="module")
def corner():
    return corners.load(names=["tt"])[0]


@pytest.fixture(scope="module")
def library():
    return liberty.read(built(LIBERTY))


@pytest.fixture(scope="module")
def netlist():
    """Devices and Y wiring of the extracted inverter."""
    devices = {}
    wiring = 0.0
    for line in built(NETLIST).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            # keep every instance parameter: pre_layout=0 changes the gate leakage
            devices[words[5][-4:]] = " ".join(words[6:])
        elif words and words[0].startswith("Cw") and "Y" in words[1:3]:
            # the A to Y coupling moves by twice the swing
            wiring += float(words[3]) * (2 if "A" in words[1:3] else 1)
    assert set(devices) == {"nmos", "pmos"}
    return devices, wiring


def simulate(folder, corner, title, body):
    deck = "\n".join([f"* {title}", *corner_lines(corner), body, ".end", ""])
    log = spice.run(folder, deck)
    spice.check_log(log, [])
    values = {}
    for line in log.splitlines():
        match = _VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def corner_lines(corner):
    return [*corners.model_lines(corner), f".param vdd={corner.vdd:g}"]


def width_over_length(sizes):
    parts = dict(word.split("=") for word in sizes.split())
    return float(parts["w"].rstrip("u")) / float(parts["l"].rstrip("u"))


@pytest.fixture(scope="module")
def devices(tmp_path_factory, corner, netlist):
    """On-current at |Vgs| = |Vds| = VDD and threshold of each device alone."""
    sizes, _ = netlist
    folder = tmp_path_factory.mktemp("devices")
    nmos = simulate(folder / "nmos", corner, "nmos alone", f"""
vd d 0 {{vdd}}
vg g 0 {{vdd}}
xn d g 0 0 sg13_lv_nmos {sizes['nmos']}
.control
op
let on = -i(vd)
echo "on = $&on"
dc vg 0 {corner.vdd} 0.001
meas dc threshold when i(vd)={-THRESHOLD_CURRENT * width_over_length(sizes['nmos']):g}
.endc""")
    pmos = simulate(folder / "pmos", corner, "pmos alone", f"""
vs s 0 {{vdd}}
vd d 0 0
vg g 0 0
xp d g s s sg13_lv_pmos {sizes['pmos']}
.control
op
let on = i(vd)
echo "on = $&on"
dc vg {corner.vdd} 0 -0.001
meas dc gate when i(vd)={THRESHOLD_CURRENT * width_over_length(sizes['pmos']):g}
let threshold = {corner.vdd} - gate
echo "threshold = $&threshold"
.endc""")
    print(f"nmos {nmos}, pmos {pmos}")
    return {"nmos": nmos, "pmos": pmos}


def hand_delay(corner, device, load):
    """Sakurai and Newton's alpha-power delay for a ramp input, from input
    50 % to output 50 %, in s."""
    ramp = grid.NOMINAL[0] * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    threshold = device["threshold"] / corner.vdd
    return (0.5 - (1 - threshold) / (1 + ALPHA)) * ramp + load * corner.vdd / (2 * device["on"])


def test_nominal_delay_matches_the_hand_calculation(corner, library, netlist, devices):
    # junction and overlap capacitance are left out, so the hand figure runs low
    _, wiring = netlist
    load = grid.NOMINAL[1] * 1e-12 + wiring * 1.0
    slew, table_load = grid.NOMINAL
    for table, device in (("cell_fall", "nmos"), ("cell_rise", "pmos")):
        measured = liberty.nominal(library, "ember_inv_1", "A", "Y", table, slew, table_load) * 1e-9
        hand = hand_delay(corner, devices[device], load)
        print(f"{table}: Liberty {measured * 1e12:.1f} ps, hand {hand * 1e12:.1f} ps "
              f"({device}, load {load * 1e15:.2f} fF)")
        assert hand == pytest.approx(measured, rel=0.35)


def test_each_edge_follows_its_own_device(library, devices):
    # Liberty's load slope near the nominal point against the on-current ratio:
    # swapping the rise and fall tables turns the ratio over
    slew, load = grid.NOMINAL
    heavier = grid.LOADS[grid.LOADS.index(load) + 1]
    slopes = {}
    for table in ("cell_rise", "cell_fall"):
        low = liberty.nominal(library, "ember_inv_1", "A", "Y", table, slew, load)
        high = liberty.nominal(library, "ember_inv_1", "A", "Y", table, slew, heavier)
        slopes[table] = (high - low) / (heavier - load)
    ratio = slopes["cell_rise"] / slopes["cell_fall"]
    hand = devices["nmos"]["on"] / devices["pmos"]["on"]
    print(f"rise over fall load slope {ratio:.3f}, nmos over pmos on-current {hand:.3f}")
    assert ratio == pytest.approx(hand, rel=0.15)


def test_pin_capacitance_matches_a_current_driven_input(tmp_path, corner, library):
    # a constant current takes the pin from rail to rail: C = I t / VDD
    current = 25e-6
    pin = library.one("cell", "ember_inv_1").one("pin", "A").attributes
    values = simulate(tmp_path / "pin", corner, "pin charged by a current", f"""
.include {built(NETLIST)}
vsupply vdd 0 {{vdd}}
rkeep a 0 1e9
ipin 0 a pwl(0 0 100p 0 101p {current:g})
xcell a y vdd 0 ember_inv_1
cload y 0 {grid.NOMINAL[1]:g}p
.control
tran 0.5p 1n
meas tran rest find v(a) at=100p
meas tran top when v(a)={corner.vdd:g} rise=1
.endc""")
    second = current * (values["top"] - 100.5e-12) / (corner.vdd - values["rest"])
    table = float(pin["rise_capacitance"]) * 1e-12
    print(f"rise capacitance: Liberty {table * 1e15:.3f} fF, current-driven {second * 1e15:.3f} fF")
    assert table == pytest.approx(second, rel=0.10)


def test_leakage_matches_the_devices_alone(tmp_path, corner, library, netlist):
    # With A low the supply also feeds Y through the on pMOS, so the current
    # that holds Y counts; with A high the nMOS sinks it to ground.
    sizes, _ = netlist
    cell = library.one("cell", "ember_inv_1")
    table = {group.attributes["when"]: float(group.attributes["value"]) * 1e-12
             for group in cell.find("leakage_power")}
    states = {"!A": ("0", "0"), "A": ("{vdd}", "{vdd}")}
    for when, (gate_n, gate_p) in states.items():
        values = simulate(tmp_path / when.replace("!", "not_"), corner, f"devices alone, {when}",
                          f"""
vsupply vdd 0 {{vdd}}
vout y 0 {'{vdd}' if when == '!A' else '0'}
vgn gn 0 {gate_n}
vgp gp 0 {gate_p}
xn y gn 0 0 sg13_lv_nmos {sizes['nmos']}
xp y gp vdd vdd sg13_lv_pmos {sizes['pmos']}
.control
op
let drawn = -(i(vsupply) + i(vout) * {1 if when == '!A' else 0}) * {corner.vdd:g}
echo "drawn = $&drawn"
.endc""")
        print(f"leakage {when}: Liberty {table[when] * 1e12:.2f} pW, "
              f"devices alone {values['drawn'] * 1e12:.2f} pW")
        assert table[when] == pytest.approx(values["drawn"], rel=0.10)


def test_energy_matches_a_running_clock(tmp_path, corner, library):
    # average supply energy per cycle of a square wave, less leakage and the load
    period = 2e-9
    ramp = grid.NOMINAL[0] * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    load = grid.NOMINAL[1] * 1e-12
    values = simulate(tmp_path / "clock", corner, "inverter on a running clock", f"""
.include {built(NETLIST)}
vsupply vdd 0 {{vdd}}
vpin a 0 pulse(0 {{vdd}} 0.1n {ramp:g} {ramp:g} {period / 2 - ramp:g} {period:g})
xcell a y vdd 0 ember_inv_1
cload y 0 {load:g}
.control
tran 1p {0.1e-9 + 4 * period:g}
meas tran charge integ i(vsupply) from={0.1e-9 + period:g} to={0.1e-9 + 4 * period:g}
meas tran still find i(vsupply) at=0.09n
.endc""")
    leakage = -values["still"]
    per_cycle = corner.vdd * (-values["charge"] / 3 - leakage * period) - load * corner.vdd ** 2
    slew, table_load = grid.NOMINAL
    table = sum(liberty.nominal(library, "ember_inv_1", "A", "Y", name, slew, table_load)
                for name in ("rise_power", "fall_power")) * 1e-12
    print(f"internal energy a cycle: Liberty {table * 1e15:.3f} fJ, "
          f"running clock {per_cycle * 1e15:.3f} fJ")
    assert table == pytest.approx(per_cycle, rel=0.10)


def test_a_simulation_without_its_figure_fails(tmp_path, corner):
    with pytest.raises(CharError):
        simulate(tmp_path / "bad", corner, "a deck that measures nothing",
                 "vd d 0 1\n.control\nop\nmeas dc nothing when v(d)=2\n.endc\nxbad d nokit")
