divider with a device of no known model
v1 in 0 1
r1 in out 3k
m1 out in 0 0 nosuchmodel w=1u l=1u
.control
op
.endc
.end
