.param x=1
V1 a 0 1
.end
