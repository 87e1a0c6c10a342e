* resistor divider that prints a vector it does not have, a case for the ngspice runner tests: ngspice 45 warns
* and exits 0
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
set filetype=binary
dc v1 0 1 0.25
write divider.raw
print v(nowhere)
rusage totiter
echo "divider: done"
.endc
.end
