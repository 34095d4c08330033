A deck that reads a vector it never made
v1 a 0 dc 1
r1 a 0 1k
.control
op
let b = v(nowhere)
.endc
.end
