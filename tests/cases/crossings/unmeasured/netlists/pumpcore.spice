* pumpcore, extracted by Magic
.subckt pumpcore a b
.ends
