.subckt bad a b vdd vss
.model swmod sw vt=0.35
.ends
