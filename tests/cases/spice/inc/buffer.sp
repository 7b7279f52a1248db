.subckt buffer a y vdd vss
Xa a b vdd vss inv
Xb b y vdd vss inv
.ends
.include "inv.sp"
