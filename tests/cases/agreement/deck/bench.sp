* case bench
.include ../leaf.spice
.include ../upper.spice
.param mode = 0
Xu a 0 upper
.control
run
.endc
.end
