* ota: placeholder until its first cut lands (helper at work)
.subckt ota inp inn out ib vdd vss
.ends ota
