* Lumped inductor, Q = 8 at 4 GHz
* The series resistor is a plain resistor, so it carries thermal noise at
* the simulation temperature. It is fixed, so Q rises with frequency.
.subckt ind_q8 a b l=2n
.param rs={2*3.14159265*4e9*l/8}
l1 a mid {l}
r1 mid b {rs}
.ends ind_q8
