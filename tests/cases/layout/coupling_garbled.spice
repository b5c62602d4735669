* small extracted pair, a value lost
.subckt pair inp inn out vdd vss
Cw0 inn vdd 1.5f
Cw1 vdd inp one
.ends pair
