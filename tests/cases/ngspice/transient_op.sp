* resistor divider beside a current source into a capacitor, which has no DC solution, a case for the ngspice
* runner tests: ngspice 45 fails gmin and source stepping and takes the operating point from a transient
v1 in 0 1
r1 in out 1k
r2 out 0 3k
i1 0 float 1
c1 float 0 1n
.control
set filetype=binary
op
write divider.raw
print v(out) v(float)
rusage totiter
echo "divider: done"
.endc
.end
