* Stop time from the last tran command of the control section
V1 a 0 pwl(0 0 1n 1)
R1 a 0 1k
* .tran 1p 5n
.control
tran 1p 5n
tran 20p 115n 90n
destroy all
tran 20p 535ns
wrdata w.txt v(a)
.endc
.end
