divider with a known operating point
v1 in 0 1
r1 in out 3k
r2 out 0 1k
.control
op
echo "figure out = $&v(out)"
.endc
.end
