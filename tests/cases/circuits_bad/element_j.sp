.subckt bad a b vdd vss
Jfet a b vss jmod
.ends
