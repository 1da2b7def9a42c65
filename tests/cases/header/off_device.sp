* Bare 32 um sg13_hv_pmos of HVHDR_X8, off, drain at 0 V, {corner}
* ----------------------------------------------------------------------
* off_device.sp         Bare header device, gate at source, drain low
* ----------------------------------------------------------------------
{models}
.temp {temp}

* The kit's default pre_layout=1 adds the overlap GIDL of an unextracted
* device, nearly twice the leakage at 27 C, so pre_layout=0 is given as
* signoff extract writes it.
xoff drain source source source sg13_hv_pmos w={width}u l={length}u ng={fingers} pre_layout=0
vsource source 0 {vdd}
vdrain drain 0 0

.control
set num_threads=1
op
print i(vdrain)
quit
.endc
.end
