.subckt bad a b vdd vss
.include "../circuits_good/inv.sp"
.ends
