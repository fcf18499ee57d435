* Stop time from the transient card, with a scratch run in the control section
V1 a 0 pwl(0 0 1n 1)
R1 a 0 1k
.tran 100p
+ 1.13u
.control
tran 1p 20n
run
.endc
.end
