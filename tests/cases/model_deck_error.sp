model deck with an unknown element
V1 a 0 1
QQ1 a 0 nosuchmodel
.control
op
.endc
.end
