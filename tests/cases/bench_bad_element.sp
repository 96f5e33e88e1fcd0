* THEX test deck: an element line with missing nodes
v1 a 0 dc 1
r1 a 0 1k
q1 a b
.control
op
print v(a)
quit
.endc
.end
