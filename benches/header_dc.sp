HVHDR_X8 on-resistance, off leakage and gate resistance
* ----------------------------------------------------------------------
* header_dc.sp          Header finger on-resistance, leakage, gate line
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
vdd        vdd       0  {vdd}
vss        vss       0  0

* ----------------------------------------------------------------------
* On finger, |Vgs| = VDD, |Vds| = 0.1 V
* ----------------------------------------------------------------------
xon        gon  gion  vdd  vddvon   vss  HVHDR_X8
vgon       gon       0  0
vvddvon    vddvon    0  {vdd - 0.1}

* ----------------------------------------------------------------------
* Off finger, Vgs = 0, |Vds| = VDD
* ----------------------------------------------------------------------
xoff       goff gioff vdd  vddvoff  vss  HVHDR_X8
vgoff      goff      0  {vdd}
vvddvoff   vddvoff   0  0

* ----------------------------------------------------------------------
* Gate line, G 0.1 V above GI
* ----------------------------------------------------------------------
* GI is held at 0 V and G driven 0.1 V above it, so the resistor is read
* near zero bias, as the sheet-resistance formula gives it, and the small
* step keeps the model's field terms out. VDD and VDDV sit at 0 V as
* well, so the gates draw no current that the GI source would count.
xres       gres gires vss  vss      vss  HVHDR_X8
vgres      gres      0  0.1
vgires     gires     0  0

.control
set num_threads=1
op

* A missing vector or a zero current stops let with an error, which
* voids the run instead of printing a figure
let ron_ohm = (v(vdd) - v(vddvon)) / i(vvddvon)
let leak_pa = 1e12 * i(vvddvoff)
let rg_kohm = 1e-3 * (v(gres) - v(gires)) / i(vgires)
print ron_ohm
print leak_pa
print rg_kohm
.endc

.end
