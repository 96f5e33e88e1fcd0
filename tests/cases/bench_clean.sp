* THEX test deck: a resistor across a source, which runs clean
v1 a 0 dc 1
r1 a 0 1k
.control
op
print v(a)
quit
.endc
.end
