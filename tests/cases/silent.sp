Silent bench
* Prints no figure, so the runner must fail
V1 a 0 1
R1 a 0 1k
.control
op
.endc
.end
