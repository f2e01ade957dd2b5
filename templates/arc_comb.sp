* Step comb (impulse::char::arc_job): a source on its own resistor, outside the cell, whose
* pulse corners put a breakpoint every h over a point's measured edge; elsewhere the
* transient runs at a coarse tmax. Parked beyond every tstop until a point alters it.
vcomb comb 0 pulse(0 1 1 1e-12 1e-12 1e-12 4e-12 1)
rcomb comb 0 1k
