* bias: placeholder until its first cut lands (helper at work)
.subckt bias iref t0 t1 t2 t3 t4 rng ibo1 ibo2 ibo3 ibo4 ibo5 ibo6 ibo7 ibo8 ibo9 ibo10 ibo11 ibk1 ibk2 ibk3 ibk4 ibb vcm vdd vss
.ends bias
