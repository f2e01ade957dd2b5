# sg13g2_dfrbp_2: the same circuit as sg13g2_dfrbp_1 (same nodes, same ports) with larger
# output drivers, so it shares the description.
impulse::cell::define sg13g2_dfrbp_2 [impulse::cell::get sg13g2_dfrbp_1]
