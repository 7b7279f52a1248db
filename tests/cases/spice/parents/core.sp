.include "../inc/ring.sp"
.subckt core out vdd vss
Xring out vdd vss ring
.ends
