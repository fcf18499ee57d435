Stress test deck with its cell in the library

X1 A B 0 half

.end
