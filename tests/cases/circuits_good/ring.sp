.include "inv.sp"
.subckt ring out vdd vss
Xa out b vdd vss inv
Xb b c vdd vss inv
xc c out vdd vss inv
Rfeed c out r={2k*rscale}
cb b vss 'cscale*0.5f'
    $ trailing note on its own line
.ends
