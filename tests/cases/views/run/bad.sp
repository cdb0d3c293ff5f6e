* a deck whose measurement fails
V1 top 0 1
R1 top 0 1k
.control
op
let x = v(nonexistent)
.endc
.end
