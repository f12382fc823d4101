* ccii: placeholder until its first cut lands (helper at work)
.subckt ccii y x z gn gp ib vdd vss
.ends ccii
