# sg13g2_dfrbpq_2: the same circuit as sg13g2_dfrbpq_1 (same nodes, same ports, netlist read
# transistor by transistor) with a double output inverter (XN15/XP15 ng=2), so it shares the
# description; the load axis is the cell's own from the kit's index (as sg13g2_dfrbp_2).
impulse::cell::define sg13g2_dfrbpq_2 [impulse::cell::get sg13g2_dfrbpq_1]
