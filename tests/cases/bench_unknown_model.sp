* THEX test deck: an instance of a model that does not exist
v1 a 0 dc 1
q1 a a 0 nosuchmodel
.control
op
quit
.endc
.end
