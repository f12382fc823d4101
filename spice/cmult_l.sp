* cmult_l: placeholder until its first cut lands (helper at work)
.subckt cmult_l n y ib vdd vss
.ends cmult_l
