* buffer: placeholder until its first cut lands (helper at work)
.subckt buffer inp out ib vdd vss
.ends buffer
