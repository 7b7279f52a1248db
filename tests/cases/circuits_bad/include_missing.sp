.subckt bad a b vdd vss
.include "nowhere.sp"
.ends
