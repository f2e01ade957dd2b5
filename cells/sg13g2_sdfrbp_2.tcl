# sg13g2_sdfrbp_2: sg13g2_sdfrbp_1's function and storage nodes (net4 master, net5 slave,
# net2 = !(net5 & RESET_B)) with double output drivers (XN20/XP20, XN22/XP22 ng=2) and one
# more inverter in the data path (Dbb = mux(D, SCD) = !Db, Dbbb = !(Dbb & RESET_B) drives the
# master, where _1 has net13/Dbb), so it shares the description; the load axis is the cell's
# own from the kit's index (as sg13g2_dfrbp_2).
impulse::cell::define sg13g2_sdfrbp_2 [impulse::cell::get sg13g2_sdfrbp_1]
