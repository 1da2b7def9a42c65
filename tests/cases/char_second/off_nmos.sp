* Bare off NMOS of HVINV_X1 with 3.3 V on its drain at {corner}
{models}
.temp {temp}
xoff drain 0 0 0 sg13_hv_nmos {parameters}
vdrain drain 0 {vdd}
.control
set num_threads=1
op
print i(vdrain)
quit
.endc
.end
