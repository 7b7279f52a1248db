.option seed=1
.temp 105
