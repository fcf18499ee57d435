* Stop time given by a parameter, which the reader does not evaluate
.param t_stop=200n
V1 a 0 pwl(0 0 1n 1)
R1 a 0 1k
.tran 100p {t_stop}
.end
