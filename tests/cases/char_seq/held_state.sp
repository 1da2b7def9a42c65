* sg13g2_dfrbpq_1 devices with every node of a stored state at a rail held by a source, at {corner}
{models}
.temp {temp}
{devices}
vvdd vdd 0 {vdd}
.control
set num_threads=1
op
print i(vvdd)
quit
.endc
.end
