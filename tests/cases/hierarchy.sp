* two levels of subcircuits around a leaf device
.subckt leaf c b e s
.ends leaf

.subckt pair out in common vss
xa out in common vss leaf Nx=1
xb common in vss vss leaf
+ Nx=4
.ends pair

.subckt top p q vss
x1 p mid node vss pair
x2 mid q node vss pair
rload node vss 1k
.ends top
