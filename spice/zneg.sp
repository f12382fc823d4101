* zneg: placeholder until its first cut lands (helper at work)
.subckt zneg gn gp zn vdd vss
.ends zneg
