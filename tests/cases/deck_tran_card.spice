* Stop time from the transient card, with a scratch run in the control section before it
V1 a 0 pwl(0 0 1n 1)
R1 a 0 1k
.control
tran 1p 20n
.endc
.tran 100p
+1.13u
.end
