* top of the cell list
.include "inc/buffer.sp"
.include inc/ring.sp
.include "inc/buffer.sp"
Ctop out 0 {1f*cscale}
