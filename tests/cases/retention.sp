* HVRETDFF_X1 keeping {level} across 200 ns at 0 V on VDD, {case}, {corner}
* ----------------------------------------------------------------------
* retention.sp          Save, power down, restore of HVRETDFF_X1
* ----------------------------------------------------------------------
{models}
.temp {temp}
.include "{netlist}"

xdut d ck save restore q vdd vddr 0 HVRETDFF_X1
cq   q 0 2f

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
vvddr vddr 0 {vdd}
vvdd  vdd  0 pwl(0 {vdd}  55n {vdd}  57n 0  257n 0  259n {vdd})

* ----------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------
* The balloon latch first saves the opposite level, so that only a
* working save can put the stored level there.
vck      ck      0 pwl(0 0  5n 0  5.5n {vdd}  10n {vdd}  10.5n 0  30n 0  30.5n {vdd}  35n {vdd}  35.5n 0
+                          270n 0  270.5n {vdd}  275n {vdd}  275.5n 0)
vsave    save    0 pwl(0 0  15n 0  15.5n {vdd}  20n {vdd}  20.5n 0  40n 0  40.5n {vdd}  45n {vdd}  45.5n 0)
vd       d       0 pwl(0 {opposite}  24.5n {opposite}  25n {stored}  49n {stored}  49.5n 0
+                          264n 0  264.5n {opposite})
vrestore restore 0 pwl(0 0  285n 0  285.5n {restore}  290n {restore}  290.5n 0)

.control
set num_threads=1
tran 50p 305n 0 50p

* Q levels
meas tran q_saved    find v(q) at=48n
meas tran q_opposite find v(q) at=283n
meas tran q_restored find v(q) at=295n
meas tran q_end      find v(q) at=304n

* VDDR current while VDD is held at 0 V
meas tran vddr_hold  avg i(vvddr) from=57n to=257n
meas tran vddr_late  avg i(vvddr) from=237n to=257n

print q_saved
print q_opposite
print q_restored
print q_end
print vddr_hold
print vddr_late
quit
.endc
.end
