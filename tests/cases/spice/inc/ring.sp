.include "../inc/inv.sp"
.include "./buffer.sp"
.include "../top.sp"
.subckt ring out vdd vss
Xr out out vdd vss inv
.ends
