* One bare sg13_hv_pmos finger of HVHDR_X8 at |Vds| = 0.1 V, {corner}
* ----------------------------------------------------------------------
* one_finger.sp         Bare header finger, gate low, drain near source
* ----------------------------------------------------------------------
{models}
.temp {temp}

* pre_layout=0, as signoff extract writes it
xfinger drain 0 source source sg13_hv_pmos w={width}u l={length}u pre_layout=0
vsource source 0 {vdd}
vdrain drain 0 {drain}

.control
set num_threads=1
op
print i(vdrain)
quit
.endc
.end
