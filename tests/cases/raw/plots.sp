* raw reader case: the raw reader tests run it with ngspice -b in a folder of their own
vin in 0 dc 0 ac 1
rtop in out 1k
rbottom out 0 3k
cout out 0 1n

.control
set filetype=binary
set appendwrite
set num_threads=1
dc vin 0 1 0.25
write plots.raw
ac dec 2 1e3 1e6
write plots.raw
.endc
.end
