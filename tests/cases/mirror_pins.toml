# Output pins of a mirror adder beside the columns next to them, for tests/test_mirror.py
#
# Each case gives both rows in the token form of the channel router, the x
# of every slot in um and the output pin that must be refused ("" for none),
# or the error that the rows must raise. The cell is 10 sites wide, with
# Metal2 tracks at x = 0.24 + 0.48 k. Only the pin's offset from its nearest
# track and the kind of the column on that side count, so the x values need
# not follow the router's pitches.

# across a diffusion break, at most 0.145 um from the track
[[case]]
name = "break_right_inside"
nmos = "S | X N1 VSS | CO"
pmos = "S | X P1 VDD | CO"
x = [0.575, 1.085, 1.475, 1.865, 2.64]
refused = ""

[[case]]
name = "break_right_past"
nmos = "S | X N1 VSS | CO"
pmos = "S | X P1 VDD | CO"
x = [0.570, 1.085, 1.475, 1.865, 2.64]
refused = "S"

[[case]]
name = "break_left_inside"
nmos = "CO | X N1 VSS | S"
pmos = "CO | X P1 VDD | S"
x = [0.24, 0.75, 1.14, 1.53, 2.305]
refused = ""

[[case]]
name = "break_left_past"
nmos = "CO | X N1 VSS | S"
pmos = "CO | X P1 VDD | S"
x = [0.24, 0.75, 1.14, 1.53, 2.31]
refused = "S"

# towards a gate column, only on the track itself
[[case]]
name = "gate_right_on_track"
nmos = "S N1 X | CO"
pmos = "S P1 X | CO"
x = [0.72, 1.11, 1.50, 2.16]
refused = ""

[[case]]
name = "gate_right_off_track"
nmos = "S N1 X | CO"
pmos = "S P1 X | CO"
x = [0.715, 1.105, 1.495, 2.16]
refused = "S"

[[case]]
name = "gate_left_on_track"
nmos = "CO | X N1 S"
pmos = "CO | X P1 S"
x = [0.24, 0.90, 1.29, 1.68]
refused = ""

[[case]]
name = "gate_left_off_track"
nmos = "CO | X N1 S"
pmos = "CO | X P1 S"
x = [0.24, 0.905, 1.295, 1.685]
refused = "S"

# a gate behind the pin and a break in front
[[case]]
name = "gate_behind_break_ahead"
nmos = "CO | X N1 S | Y"
pmos = "CO | X P1 S | Y"
x = [0.24, 0.895, 1.285, 1.675, 2.185]
refused = ""

# at a cell end, with no column on the side of the track
[[case]]
name = "cell_end_left"
nmos = "S N1 X | CO"
pmos = "S P1 X | CO"
x = [0.33, 0.72, 1.11, 2.16]
refused = ""

[[case]]
name = "cell_end_right"
nmos = "CO N1 X | S"
pmos = "CO P1 X | S"
x = [3.12, 3.51, 3.90, 4.41]
refused = ""

# an output with no column of its own
[[case]]
name = "no_carry_column"
nmos = "S N1 X"
pmos = "S P1 X"
x = [0.72, 1.11, 1.50]
error = "no column holds pin CO"
