* deck with a device whose model does not exist
I1 0 n1 1u
Q1 n1 n1 0 nomodel
.control
op
print v(n1)
.endc
.end
