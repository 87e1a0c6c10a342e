* resistor divider, a case for the ngspice runner tests
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
set filetype=binary
dc v1 0 1 0.25
write divider.raw
print v(out)[4]
rusage totiter
echo "divider: done"
.endc
.end
