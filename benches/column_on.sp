HVSWDRV and HVHDR_X8 columns of 24 fingers, staged against unstaged turn-on
* ----------------------------------------------------------------------
* column_on.sp          Staged and unstaged turn-on of a header column
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supplies, one VDD for each column, and EN
* ----------------------------------------------------------------------
vvdds      vdds      0  {vdd}
vvddu      vddu      0  {vdd}
vvss       vss       0  0
ven        en        0  pwl(0 0 1n 0 1.1n {vdd})

* Each VDDV holds 5 pF and starts at 0 V. The operating point holds the
* rest of the circuit, so .ic is used without uic.
cvddvs     vddvs     0  5p
cvddvu     vddvu     0  5p
.ic v(vddvs)=0 v(vddvu)=0

* ----------------------------------------------------------------------
* Staged column: each ACK into the next EN, each FB on its own GI
* ----------------------------------------------------------------------
* Finger 12's G goes through a 1 mohm link, which the 3 kohm control of
* column_3k replaces.
xd1        en     gi1    g1    ack1   vdds vss   HVSWDRV
xf1        g1     gi1    vdds  vddvs  vss        HVHDR_X8
xd2        ack1   gi2    g2    ack2   vdds vss   HVSWDRV
xf2        g2     gi2    vdds  vddvs  vss        HVHDR_X8
xd3        ack2   gi3    g3    ack3   vdds vss   HVSWDRV
xf3        g3     gi3    vdds  vddvs  vss        HVHDR_X8
xd4        ack3   gi4    g4    ack4   vdds vss   HVSWDRV
xf4        g4     gi4    vdds  vddvs  vss        HVHDR_X8
xd5        ack4   gi5    g5    ack5   vdds vss   HVSWDRV
xf5        g5     gi5    vdds  vddvs  vss        HVHDR_X8
xd6        ack5   gi6    g6    ack6   vdds vss   HVSWDRV
xf6        g6     gi6    vdds  vddvs  vss        HVHDR_X8
xd7        ack6   gi7    g7    ack7   vdds vss   HVSWDRV
xf7        g7     gi7    vdds  vddvs  vss        HVHDR_X8
xd8        ack7   gi8    g8    ack8   vdds vss   HVSWDRV
xf8        g8     gi8    vdds  vddvs  vss        HVHDR_X8
xd9        ack8   gi9    g9    ack9   vdds vss   HVSWDRV
xf9        g9     gi9    vdds  vddvs  vss        HVHDR_X8
xd10       ack9   gi10   g10   ack10  vdds vss   HVSWDRV
xf10       g10    gi10   vdds  vddvs  vss        HVHDR_X8
xd11       ack10  gi11   g11   ack11  vdds vss   HVSWDRV
xf11       g11    gi11   vdds  vddvs  vss        HVHDR_X8
xd12       ack11  gi12   gd12  ack12  vdds vss   HVSWDRV
rg12       gd12   g12    1m
xf12       g12    gi12   vdds  vddvs  vss        HVHDR_X8
xd13       ack12  gi13   g13   ack13  vdds vss   HVSWDRV
xf13       g13    gi13   vdds  vddvs  vss        HVHDR_X8
xd14       ack13  gi14   g14   ack14  vdds vss   HVSWDRV
xf14       g14    gi14   vdds  vddvs  vss        HVHDR_X8
xd15       ack14  gi15   g15   ack15  vdds vss   HVSWDRV
xf15       g15    gi15   vdds  vddvs  vss        HVHDR_X8
xd16       ack15  gi16   g16   ack16  vdds vss   HVSWDRV
xf16       g16    gi16   vdds  vddvs  vss        HVHDR_X8
xd17       ack16  gi17   g17   ack17  vdds vss   HVSWDRV
xf17       g17    gi17   vdds  vddvs  vss        HVHDR_X8
xd18       ack17  gi18   g18   ack18  vdds vss   HVSWDRV
xf18       g18    gi18   vdds  vddvs  vss        HVHDR_X8
xd19       ack18  gi19   g19   ack19  vdds vss   HVSWDRV
xf19       g19    gi19   vdds  vddvs  vss        HVHDR_X8
xd20       ack19  gi20   g20   ack20  vdds vss   HVSWDRV
xf20       g20    gi20   vdds  vddvs  vss        HVHDR_X8
xd21       ack20  gi21   g21   ack21  vdds vss   HVSWDRV
xf21       g21    gi21   vdds  vddvs  vss        HVHDR_X8
xd22       ack21  gi22   g22   ack22  vdds vss   HVSWDRV
xf22       g22    gi22   vdds  vddvs  vss        HVHDR_X8
xd23       ack22  gi23   g23   ack23  vdds vss   HVSWDRV
xf23       g23    gi23   vdds  vddvs  vss        HVHDR_X8
xd24       ack23  gi24   g24   ack24  vdds vss   HVSWDRV
xf24       g24    gi24   vdds  vddvs  vss        HVHDR_X8

* ----------------------------------------------------------------------
* Unstaged column: 24 pairs, every EN from the same source
* ----------------------------------------------------------------------
* Every node of the 24 pairs moves together, so they are one pair of
* multiplicity 24, which runs in half the time.
xdu        en     giu    gu    acku   vddu vss   HVSWDRV m=24
xfu        gu     giu    vddu  vddvu  vss        HVHDR_X8 m=24

* ----------------------------------------------------------------------
* Run. Only GI, ACK and VDDV are probed, beside EN and the supply
* currents, and the post script reads the vectors.
* ----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 50n 0 50p
meas tran supply_staged min i(vvdds) from=1n to=50n
meas tran supply_unstaged min i(vvddu) from=1n to=50n
let meas_peak_ratio = supply_staged / supply_unstaged
print meas_peak_ratio
wrdata column_on.txt v(en) v(vddvs) v(vddvu) i(vvdds) i(vvddu) v(gi1) v(gi2) v(gi3) v(gi4) v(gi5) v(gi6) v(gi7) v(gi8) v(gi9) v(gi10) v(gi11) v(gi12) v(gi13) v(gi14) v(gi15) v(gi16) v(gi17) v(gi18) v(gi19) v(gi20) v(gi21) v(gi22) v(gi23) v(gi24) v(ack1) v(ack2) v(ack3) v(ack4) v(ack5) v(ack6) v(ack7) v(ack8) v(ack9) v(ack10) v(ack11) v(ack12) v(ack13) v(ack14) v(ack15) v(ack16) v(ack17) v(ack18) v(ack19) v(ack20) v(ack21) v(ack22) v(ack23) v(ack24)
quit
.endc
.end
