# vorsa

vorsa builds a thick-oxide cell library and a power-gated 3.3 V macro on IHP SG13G2. Every device is an `sg13_hv_nmos` or `sg13_hv_pmos` (and from the header cells on, an `rppd`) from the kit under `$PDK_ROOT/ihp-sg13g2`. The cells sit on a row template of their own, `vorsa_hv`, which does not abut the kit's `CoreSite` rows.

## 1. Set-up

Two commands set up a fresh machine and run everything. Both install what they use first (`pip install -e .[test]`).

| Command      | Does                                                                  |
|--------------|-----------------------------------------------------------------------|
| `make`       | builds every cell (GDS, CDL, LEF, Verilog, Liberty stub) into `build/` and the variant HVHDR_X8_MIN into `build/variants/`, characterises the library at both corners and the four kit cells of `signoff/kitref.toml`, and places and routes the block of section 7 |
| `make check` | does what `make` does if it is out of date, then runs `signoff run` on `signoff/vorsa.toml`, `signoff/pgdom.toml`, `signoff/hdr_min.toml` and `signoff/kitref.toml`, each whole, and then the tests (`python3 -m pytest -q`), which read the header's figures from its signoff run, and fails when any of them fails |

`make views` copies the built views over the committed ones in `lef/`, `cdl/`, `verilog/` and `lib/`, after a change that moves them. `make datasheets` writes `doc/cells/`, and must follow `make check`, because the header's datasheet reads the figures of its signoff runs (`DOC=folder` writes elsewhere, as CI does into `build/doc`). CI runs `.ci/run`, which calls the same targets, prints each configuration's verdict, the kit comparison's median error, the block's cell count and build time, `signoff/pending` and the time of each stage.

The tools below must be on the machine. They are not installed by the project.

| Tool              | Used for                                                        |
|-------------------|-----------------------------------------------------------------|
| `signoff`         | sign-off of every cell (DRC, LVS, extraction, LEF, Liberty, logic, arcs) and the extracted netlists that the characteriser simulates |
| `magic`           | the kit's device generators for `sg13_hv_nmos` and `sg13_hv_pmos` |
| KLayout (`klayout.db`) | placement, wiring and the template layers of each cell      |
| `ngspice`         | every characterisation run                                      |
| `openroad`        | placement and routing of the block                              |
| `netgen`          | called by `signoff`                                             |

## 2. Sign-off

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, a row each with its reason, and the library is not signed off. The pending list also holds the project's own rows (`unbuilt:...`) for every cell, specification row, fault and study not built yet. No release is cut while it holds a row.

The specification's limits are in `signoff/vorsa.limits.toml` and `signoff/pgdom.limits.toml`, copies of the locked files that `signoff run` compares with the lock.

## 3. Commands

The command line is `vorsa` (or `python3 -m vorsa`).

| Command                             | Does                                                           |
|-------------------------------------|----------------------------------------------------------------|
| `vorsa template show`               | prints the row template from `template/hv.toml`                 |
| `vorsa cell NAME ...`               | builds the named cells and the Liberty stubs into `build/`, and a variant (HVHDR_X8_MIN) into `build/variants/` with no Liberty |
| `vorsa char --corner C ...`         | characterises every built cell at the named corners (default both), writing `build/lib/` and the Verilog delays |
| `vorsa char --kit-cells`            | characterises the kit cells of `signoff/kitref.toml` into the Liberty that it names |
| `vorsa datasheet NAME`              | writes `doc/cells/NAME.md`: for a logic cell from the characterised Liberty beside the kit's cell, for a power switch (HVHDR_X8) from its layout method measured and its signoff figures, and for the enable driver (HVSWDRV) from its Liberty, its G stage's layout method and one column stage simulated |
| `vorsa block -o DIR`                | places and routes a chain of the row cells in OpenROAD and streams it to `DIR/BLOCK.gds` |

Bad input (an unknown cell or corner, a missing or garbled template, a missing kit file, no `magic`, `ngspice` or `signoff` on the path, a kit other than `ihp-sg13g2`) gives one line on stderr and exit code 1. A file-system error (a build folder that cannot be made, a plain file where a folder should be, an output path that is a folder) does the same and names the path. A failed or unreadable ngspice run is an error that names its deck. Every output of a run is written to a temporary file beside its target, and the files are renamed into place one after another only when the whole run has succeeded, so a run that fails before then leaves earlier results as they were. A rename can still fail (a full disk, or a target made read-only meanwhile). The command then stops with one line naming that file and deletes the temporary files left, and the files renamed before it stay replaced.

## 4. Cells

Each cell is built in three steps. Python writes a Tcl script that calls Magic's generators for the devices (vias off, gate contact on the side facing the other device) and runs Magic in batch. klayout.db places the devices on the template and draws the rails, ties, wells, implants, ThickGateOx, DigiBnd, wiring and pin labels. The LEF is read back from that GDS, and the CDL, Verilog and Liberty stub are written from the cell's circuit table in `vorsa/cells/`, which the layout code does not read. LVS therefore holds the drawn wiring to the intended circuit.

Before a cell is written, the generator checks that every signal pin takes a Via1 on a Metal2 track (site centres) with the kit's enclosure (V1.c on two sides, the endcap V1.c1 on the others), and that no wire but a rail comes within half of its layer's space (M1.b, M2.b, M3.b) of a side edge, so any two cells abut without a metal space fault. The cells built so far are listed below. The area is signoff's `CELL.area_um2`, read from `signoff run signoff/vorsa.toml` on 2026-12-20, and the kit's figure is the area of its `sg13g2_stdcell` LEF.

| Cell       | Function                              | Sites | Area (um2) | Kit cell, area (um2)       |
|------------|---------------------------------------|-------|------------|----------------------------|
| HVINV_X1   | inverter, NMOS 1.0/0.45 um, PMOS 2.0/0.40 um | 3 | 9.6768 | `sg13g2_inv_1`, 5.44 (1.2 V thin oxide) |
| HVTAP      | well and substrate tie, row end cap    | 1     | 3.2256     | none                       |
| HVHDR_X8   | header finger, PMOS 32/0.40 um in 16 fingers, 5.0 kohm rppd gate line | 35 | 112.896 | none (the kit has no power switch) |
| HVSWDRV    | enable driver with acknowledge, G stage NMOS 4/0.45 um and PMOS 8/0.40 um in 4 fingers each | 22 | 70.963 | none (the kit has no driver with an acknowledge) |
| HVRETDFF_X1 | rising-edge D flip-flop with a balloon retention latch on VDDR, 42 devices | 57 | 183.86 | `sg13g2_dfrbp_1`, 52.6176 (1.2 V thin oxide, no retention) |

HVINV_X1 is as wide as the kit's inverter (3 sites) and 1.78 times its area, which is the ratio of the row heights (16 tracks against the kit's 9). Its gate sits 20 nm left of the middle track, so that the Y strap clears the NMOS gate contact by M1.b and still holds a Via1 on the last track. The Y strap ends at that Via1's enclosure (1.305 um), which keeps the part of Y over the PMOS drain, wider than 0.30 um, 0.225 um from the next cell's metal against the 0.22 um of M1.e.

HVSWDRV drives one header finger. EN is inverted to G, which falls to turn the finger on, and ACK rises once the finger's GI, taken in at FB, has fallen below half of VDD (G = !EN, ACK = !FB). ACK feeds EN of the next driver, so the fingers of a column turn on one after another. The G stage has an NMOS of at least 4 um and a PMOS of at least 8 um, because a weaker stage would set the finger's gate fall time by itself and a bridged gate resistor could no longer be told from an intact one. It is drawn by the header's layout method, and `doc/cells/HVSWDRV.md` gives its parameters as measured on the GDS. FB reaches ACK through three inverters: a small one, since FB sits on the finger's gate line, a middle one with 2.0 um gates, and the ACK output. The long middle stage holds each stage of a column, from EN rising to ACK rising, to at least the 0.5 ns that the design review asks at the fastest corner. `vorsa datasheet HVSWDRV` of 2026-12-20 simulated one stage on the netlists of `vorsa char` and gave 0.893 ns at tt_27, 1.299 ns at ss_125 and 0.659 ns at ff_m40.

### 4.1 Header finger

HVHDR_X8 switches the domain's rail. Its PMOS sits at the top of the PMOS band in the row's NWell, with its sources strapped up to the VDD rail and its gate contacts joined below the fingers by one Metal1 strap, which is pin GI. Each drain carries a column of Via1 into a Metal2 tooth, and the teeth meet in a Metal2 spine one track tall over the drain tops, which is the VDDV pin (LEF `USE POWER`, reachable from Metal3 above). The rppd lies along the row in the lower half, in a band of its own (section 5), with its left head as pin G and its right head strapped up to GI. Magic draws the resistor without EXTBlock, so klayout.db adds EXTBlock over its GatPoly and PolyRes grown by Rppd.d and keeps the resistor's own pSD. The cell takes the fewest sites that hold the PMOS Activ with half of Act.b at each side.

The generator draws the header from the layout method parameters of the ESD layout notes (CMOS Layout Design Method 4, section 3), which the circuit table `vorsa/cells/hvhdr_x8.py` holds as defaults and `build_layout` takes as an argument. The table gives each parameter, its default and what the generator does with it.

| Parameter               | Default | In the layout                                                        |
|-------------------------|---------|----------------------------------------------------------------------|
| `drain_contact_gate_um` | 0.22    | Magic's `gate_to_diffcont` (0.30, measured to the contact centre); under Cnt.f is refused |
| `contact_pitch_um`      | 0.34    | diffusion contacts redrawn at this pitch, centred on each strip; under Cnt.a + Cnt.b or off the 5 nm grid is refused |
| `interleave`            | true    | shared diffusions alternate source and drain; false cannot be drawn and is refused |
| `drain_area_um2`        | 9.6     | the least drain Activ (8 drains of 2.0 by 0.6 um); a layout with less is refused |
| `gate_res_kohm`         | 5.0     | rppd length from R = 260 l / (w + 0.012) + 70 / w at w = 0.5 um (l = 9.57 um); a resistor shorter than Rppd.e (0.50 um, 0.394 kohm) or one that does not fit between the side margins is refused |

`vorsa/method.py` measures each parameter on the built GDS and on its extracted netlist, never on the generator's values. The datasheet takes the netlist that the signoff run of its figures extracted, which that run's `report.json` names, and reads that run's `spec/values.csv`. A line of it that repeats a row, corner and temperature, gives a unit other than its row's in the configuration, was measured on a netlist other than the layout's, or has a field too few or too many is an error. In the GDS it finds the diffusions beside each gate (Activ outside GatPoly) and gives each a net by following Cont, Metal1, Via1 and Metal2 to the pin labels. A diffusion with two labels, a diffusion of a device on the drain net that reaches no label, a drain with fewer than two contacts, a missing drain net and a garbled file are errors. Devices off the drain net may sit on unlabelled inner nets, such as the ACK path of HVSWDRV, so the gate edge beside the drain net must also add up to the circuit table's width of the devices on it, within 1 nm. The table gives what it reads for each parameter and where the line between a pass and a fault lies.

| Parameter               | Measured as                                                   | Decided on                                |
|-------------------------|---------------------------------------------------------------|-------------------------------------------|
| `drain_area_um2`        | area of the diffusions on the drain net                       | diffusions that touch are one drain, 1 nm apart are two |
| `contact_pitch_um`      | mean spacing of contact centres along each drain              | even where the spread of spacings is at most 5 nm, one grid step |
| `interleave`            | nets of the diffusions in order along each device             | no two neighbours on one net, and one source net |
| `drain_contact_gate_um` | least edge distance from a drain contact to a gate (GatPoly over Activ) | every contact against every gate |
| `gate_res_kohm`         | the rppd and wire resistors between G and GI in the netlist, solved as a network, an rppd with postsim less its head contacts | no path between them is an error |

From the netlist it also reads the drain junction (ad or as, pd or ps and w of every terminal on the drain net, since Magic swaps drain and source on shared diffusions), which with the kit's typical cjorbot, cjorsti and cjorgat gives the zero-bias drain capacitance, and the extracted wire capacitance on the drain net. With wire resistance signoff splits each net into pieces (VDDV and VDDV__PIECE), which the measurement takes as one net, so the wiring is every capacitor with one plate on a piece of VDDV and the other off it. Where both heads of an rppd sit on extracted wires, signoff sets postsim, and the kit's model leaves out the head contacts that the wires then hold (`rqrc`, 4.5 ohm um each, in the kit's `resistors_mod.lib`), so the measurement leaves them out as well. The kit's PSP cards set `swjuncap = 3`, under which the model takes pd less w as a terminal's STI edge and w as its gate edge, so the measurement does the same and refuses any other setting and a terminal whose pd is shorter than its w. `tests/test_method.py` compares each kind of figure once with a hand calculation on the built HVHDR_X8 (8 drains of 2.0 by 0.60 um, the 0.34 um pitch, 0.30 less half of Cnt.a from `gate_to_diffcont`, 260 l / (w + 0.012) + 70 / w, and area, perimeter less gate edge and gate edge times the junction capacitances), each within a bound that a factor of 2 breaks. `tests/test_header_second.py` compares junction, wiring and the gate overlap of the drain with one AC run of the extracted cell (G high, VDDV at VDD, tt_27), which reads 15.62 fF against 15.44 fF from the measurement, within 2 %.

The variant HVHDR_X8_MIN is the same circuit drawn with the kit's least drain contact to gate distance (Cnt.f, 0.11 um), so it takes 28 sites. It is no library cell. `vorsa cell HVHDR_X8_MIN` builds it into `build/variants/`, and `signoff/hdr_min.toml` judges it (section 8). `vorsa datasheet HVHDR_X8` measures both sets and writes `doc/cells/HVHDR_X8.md`. The table gives the figures of the run of 2026-12-20 that wrote the committed datasheet.

| Figure                         | HVHDR_X8 | HVHDR_X8_MIN |
|--------------------------------|---------:|-------------:|
| Sites, area (um2)              | 35, 112.896 | 28, 90.3168 |
| Drain area, measured (um2)     | 9.60     | 6.08         |
| Contact pitch, spread (um)     | 0.340, 0.000 | 0.340, 0.000 |
| Drain contact to gate (um)     | 0.220    | 0.110        |
| Gate resistance (kohm)         | 5.012    | 5.012        |
| On-resistance, tt_27, 27 C (ohm) | 142.8  | 142.6        |
| Drain junction, zero bias (fF) | 9.17     | 6.17         |
| Drain wiring (fF)              | 4.56     | 4.71         |

The on-resistance is that of the channel and of the wiring, because `signoff/pgdom.toml` and `signoff/hdr_min.toml` extract the header with wire resistance (`parasitics = "rc"`). At tt_27 and 27 C `signoff run signoff/pgdom.toml` of 2026-12-20 gave 142.75 ohm for HVHDR_X8, and `signoff run signoff/hdr_min.toml` of the same day 142.64 ohm for HVHDR_X8_MIN. The same `header_dc` deck on the capacitance-only netlist in `build/extracted` gives 141.01 ohm for the channel alone, so the source straps, VDD rail, drain teeth, VDDV spine and their 117 contacts and vias add 1.74 ohm (1.2 %) to HVHDR_X8. They add 1.62 ohm to HVHDR_X8_MIN, whose straps lie 1.56 um apart rather than 2.0 um. The extraction gives the diffusions no resistance of their own, and it feeds each rail at its pin label. In a row the VDD rail is joined along its whole length, so there the rail adds less than these figures hold (0.33 ohm of the hand count in section 8). The extracted wires take the typical sheet and cut resistances with no temperature coefficient, so the wiring adds the same at every corner and temperature. The datasheet reads these figures from the signoff runs and never extracts the header again, because a second extraction would replace the capacitance-only netlist that `vorsa char` simulates.

The header's own figures are judged by `signoff/pgdom.toml` (section 8).

### 4.2 Retention flip-flop

HVRETDFF_X1 keeps one bit while its VDD rail is down. A master-slave flip-flop of transmission gates and clocked keepers runs on the row's VDD, and a balloon latch runs on VDDR, the always-on retention supply, which enters on the Metal3 track 8 (y = 3.15 to 3.57 um) over the whole width of the cell (LEF `USE POWER`), so abutted cells join it into one line. The controls work as the table shows.

| SAVE | RESTORE | CK   | Behaviour                                                   |
|------|---------|------|-------------------------------------------------------------|
| 0    | 0       | any  | flip-flop, the balloon latch holds                          |
| 1    | 0       | any  | the balloon latch copies the slave, and holds when SAVE falls |
| 0    | 1       | low  | the slave takes the balloon latch's value, and Q follows    |
| 1    | 1       | any  | not allowed                                                 |
| 0    | 1       | high | not allowed                                                 |

The save driver, the balloon latch's inverter and keeper, the restore driver and the inverters that make SAVEB and RESTOREB run on VDDR, and their nine PMOS sit in an NWell island tied to VDDR. These are the PMOS whose source or drain can sit at VDDR while VDD is off, because with every input low the two inverters on VDDR hold SAVEB and RESTOREB high and keep the save and restore drivers off. A drain at VDDR in the row's NWell would forward-bias into it. The slave's keeper has RESTORE and RESTOREB in its stacks, so it is off while RESTORE drives the slave. The circuit table is `vorsa/cells/hvretdff_x1.py`.

The layout is a row of blocks: an inverter, a transmission gate, or a clocked inverter drawn as one Magic device of two or three fingers with its inner contacts taken out. Two blocks that share a rail sit mirrored against each other on one diffusion. The flip-flop's blocks sit in the row's NWell on the left. The island holds the balloon side's PMOS, with their Activ from 3.22 to 4.22 um, so that its NWell keeps NW.b1 (1.8 um of PWell) from the row's NWell above, which reaches down to 6.33 um under the top rail's tie, and from the row's NWell on either side. A tie at the island's left end takes the VDDR track through Via1 and Via2, and a Metal1 bus over the PMOS sources joins them to the tie. The NMOS of every block stay in the NMOS band. Nets between blocks run on Metal3 tracks reached through Metal2. A net with gates on both the NMOS and the PMOS side of a split column takes a low track for the NMOS gates and a high one for the PMOS gates, joined on its driver's strap, so that in every column the two gates' Metal2 stay apart. The order and mirroring of the blocks give the fewest sites once each pin strap sits on its Metal2 track, 57 sites (183.86 um2), which is 3.49 times the kit's `sg13g2_dfrbp_1`. A first version with one block per column took 67 sites (216.12 um2).

The kit's DRC deck does not apply NW.b1 between the island and the row's NWell. It keeps Activ whole under each gate, so every channel joins its two sides, and VDD and VDDR count as one net. On 2026-12-20 `signoff run signoff/vorsa.toml --only drc` passed a test copy with the island 1.2 um from the row's NWell, and flagged a 0.5 um gap only as NW.b (same net). `vorsa/wells.py` therefore traces the tie of each NWell to its pin label through Cont, Metal1, Via1, Metal2, Via2 and Metal3 with the channels cut, and fails on two NWells of different nets with less than NW.b1 between them. `vorsa cell` runs it on each cell whose PMOS bodies lie on more than one net, and `vorsa char` runs it again once it has checked these nets against the PMOS bodies of the extracted netlist. The `tool:` row `wells:nw_b1` of `signoff/pending` says what the deck missed.

The Liberty stub gives the function as an `ff` on (IQ, IQN) and a `latch` on (BQ, BQN) joined through the internal pin BALLOON, because OpenSTA reads a variable of another group in `clear` or `preset` as an unknown port. RESTORE with BALLOON high presets the flip-flop, and with BALLOON low clears it. The cell carries `retention_cell`, `retention_pin` on SAVE and RESTORE, whose related power pin is VDDR, `pg_pin (VDDR)` as `backup_power`, and `power_down_function : "!VDD + VSS"` on Q. The Verilog model has the balloon latch as its own register. signoff's logic check walks the sequences that `legal = "!(SAVE & RESTORE) & !(RESTORE & CK)"` allows, with VDDR at VDD. The timing tables come with the next release step, so the cell's `liberty` and `arcs` items stand on `signoff/pending` until then.

`tests/test_retention.py` runs `tests/cases/retention.sp` on the extracted netlist. The balloon latch first saves the opposite level, then the flip-flop stores the level, SAVE is pulsed, VDD is held at 0 V for 200 ns while VDDR stays on, VDD returns, the opposite level is clocked into the flip-flop so that the slave holds it for certain, and RESTORE is pulsed with CK low. Q must then lie within 10 % of VDD of the stored level, for both levels at tt (3.3 V, 27 C) and at ss (3.0 V, 150 C). The same deck with RESTORE held low is the control, whose Q must stay at the opposite level. The test of 2026-12-20 passed all eight runs. The current from VDDR at ss and 150 C averaged 13.1 nA with a 0 stored and -8.1 nA (flowing back into VDDR) with a 1 over the 200 ns hold, and 1.65 nA and -1.25 nA over its last 20 ns. Most of it is the charge of the collapsed side's nodes settling, not the latch's leakage, because a fast fall of VDD pulls the slave's nodes below ground. The reading's scale and sense are checked once with 1 Mohm more from VDDR to ground, which must add VDD / 1 Mohm to both averages within 1 %.

The bench cannot tell VDDR from VDD as the balloon latch's supply. With the balloon side moved onto VDD in a copy of the extracted netlist, the latch rebuilds its level from the charge left on its nodes when VDD returns after the 200 ns hold, and a run on the schematic did the same after a 2 us hold. `test_balloon_on_vdd_loses_level` keeps that case as a listed miss. LVS catches the fault: `retention_from_vdd` in `signoff/vorsa.toml` feeds the balloon latch from the VDD rail and must fail `lvs`.

## 5. Template

`template/hv.toml` holds the template, and every generator, the LEF writer and the tests read it. Rows are 16 tracks of 0.42 um (6.72 um), sites are 0.48 um wide, and the rails are Metal1, 0.44 um wide. Every cell ties NWell to its top rail and the substrate to VSS, and its NWell, pSD, ThickGateOx and DigiBnd run over the whole width, so any two cells abut in any flip. The NWell of each cell reaches 0.3 um past its side edges. A tap with its NWell bottom 0.1 um high would therefore be covered by the NWell of two wider neighbours, and would leave a notch narrower than NW.b (0.62 um) only where exactly two such taps sit between two wider cells (0.36 um). signoff's abutment array does not hold that sequence, although it holds longer ones. In `signoff run signoff/vorsa.toml` on 2026-12-20 (21 junctions in 6 rows, `build/signoff/vorsa/abutment/placed.gds`) it held an inverter, a tap and an inverter, three and four taps between an inverter and a header, and taps from a header to the end of the row, but never two taps between two wider cells. `vorsa cell` therefore also refuses, before it writes a cell, any of those layers (and the tie Activ and rails) that does not meet both side edges at exactly the template's extent (`vorsa/layout/edges.py`). `vorsa/bands.py` derives the band of each device type from the kit's layout rules, and a test holds the template and every circuit table to those bands. An rppd lies along the row with its GatPoly from 0.82 to 2.78 um, because its own pSD and EXTBlock enclose the GatPoly by Rppd.b and Rppd.d (0.18 um) and keep EXTB.c and pSD.b (0.31 um) from the tie's pSD below and the P+ band above.

Layer numbers are read from the kit's KLayout layer properties (`sg13g2.lyp`), because the kit's stream map `sg13g2.map` lists only the metals. The rule values that the generators use are in `vorsa/tech.py` under the kit's rule names, and `tests/test_tech.py` compares every one with the kit's KLayout DRC deck. Most come from the deck's rule table (`sg13g2_tech_default.json`). The Metal2 and Metal3 rules are its `Mn` rules, which the deck applies to Metal2 to Metal5, and the thick-oxide NWell rules inside DigiBnd (`NW.c1.dig`, `NW.d1.dig`, `NW.e1.dig`) are stated only in the messages of `sg13g2_maximal.drc`, from which the value after the last `=` is read.

## 6. Characterisation

`vorsa char` calls `signoff extract` for the cells and simulates the netlists that it writes, which are the ones that signoff's `arcs` check simulates again. Each table point is one ngspice deck in its own folder under `build/char/CELL/CORNER/`, with the kit's `.spiceinit` beside it, `PDK=ihp-sg13g2` and `set num_threads=1`. The largest time step is fixed in the deck at a fiftieth of the input ramp, kept between 0.5 and 5 ps, or at 100 ohm times the load where that is longer. The longer step only shortens the quiet time after a fast edge into a heavy load, where the output moves slowly. In eight decks of `sg13g2_nand3_1` from the fastest to the slowest slew, run on 2026-12-20, a largest step of 5 ps moved no delay or slew by more than 0.3 ps against a fiftieth of the ramp, and 20 ps at 0.3 pF moved none by more than 0.01 %. With the load term the tt_27 and ss_125 Liberty of that day moved by at most 0.034 % in any delay or slew entry, and `vorsa char --kit-cells` under `taskset -c 0,1` took 252 s instead of 280 s. The input moves twice, so one deck gives both edges of an arc, and the output must settle within 1 % of its rail before the next edge or the run fails. A leakage deck takes the DC operating point of each input state. Decks run through a process pool with one worker for each core the process may use.

The table gives the definitions, which the Liberty header also states, so signoff re-simulates with the same ones.

| Figure             | Definition                                                         |
|--------------------|--------------------------------------------------------------------|
| Delay              | input at 50 % to output at 50 % of VDD                               |
| Slew               | 20 % to 80 % of VDD, derate 1.0                                      |
| Input waveform     | a straight ramp over slew / 0.6 (`normalized_driver_waveform`)       |
| Table grid         | 7 by 7 or larger, by the index rule below                          |
| Input capacitance  | charge over swing at the first grid point, rise and fall apart       |
| Internal energy    | energy drawn from VDD over the edge, less C_load VDD^2 when the output rises |
| Leakage            | power from every source at the DC operating point, at ngspice's default gmin, for each input state; the cell's figure is their mean |

No two neighbouring entries of an index differ by more than a factor of 3, and no load step that starts under 10 fF by more than a factor of 2. At slow input slews the falling delay bends sharply at light loads, and HVINV_X1's earlier load step from 1 to 5 fF was read 16 % fast between its entries. `vorsa char` refuses a circuit table whose index breaks the rule (`vorsa/char/grid.py`), and adds entries to the kit's index where it does. The table gives the library's grids.

| Cell     | Input slew, ns                                   | Load, pF                                          |
|----------|--------------------------------------------------|---------------------------------------------------|
| HVINV_X1 | 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1.0, 1.5, 2.0   | 0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1, 0.2 |
| HVHDR_X8 | 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0              | 0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1      |
| HVSWDRV  | 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1.0, 1.5, 2.0   | 0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12 |

Both outputs of HVSWDRV drive about 40 fF in the macro: G one HVHDR_X8 G pin (36.8 fF at tt_27 in its Liberty) and the wire to it, and ACK the next driver's EN (22.0 fF) and a column row of wire. One load index therefore serves both, with entries at 30 and 45 fF around that load.

The rule alone left HVINV_X1's falling delay 6.1 % fast at tt_27 at 1.5 ns and 3 fF, between slew entries at 1.0 and 2.0 ns, so its slow slews are closer than the rule asks. On a grid of every point midway (geometrically) between neighbouring entries, 56 points for each of the four delay and slew tables at tt_27 and ss_125, the worst table value then lay at 0.67 of signoff's bound of 5 % or 2 ps (HVINV_X1) and at 0.62 of it (HVHDR_X8), simulated on 2026-12-20 from the Liberty of that day's `make char`. `tests/test_char_between.py` keeps 32 of those points for HVINV_X1, at 1.2 and 1.5 ns and from 1.4 to 6 fF, at both corners.

A delay through a series stack depends on the charge that the stack's inner nodes hold as the edge starts. signoff starts each edge from a DC operating point, while the deck's second edge starts with the charge that its first one left. An output edge that passes through a stack therefore comes second in the deck, and one more run starts it alone from a DC operating point. Its delay and slew entries are the greater of the two, and energy and capacitance stay the deck's. `vorsa/char/stack.py` finds the stacks in the extracted netlist: a node between two devices of one kind with no gate and no port on it. A PMOS stack slows rising outputs and an NMOS stack falling ones, and in a cell whose gates are not all on its inputs either stack counts for both edges, with the deck run again in the other order. An edge with no stack in its path, such as every edge of HVINV_X1 and HVHDR_X8, takes no second start. On `sg13g2_nor3_1`, A to Y rising at 329 ps and 2.86 fF, the deck alone gives 145.9 ps and the start from DC 152.3 ps (`tests/test_char_start.py`, 2026-12-20), and signoff's run gave 152.4 ps in the same conditions. The kit-cell Liberty of that day reads 152.2 ps there, between its load entries at 1.88 and 3.53 fF.

Where several side states let an input through, each is simulated and the table takes the slowest. The Verilog `specify` delays are the middle entries of the tt_27 delay tables, at n // 2 of n entries on each axis counted from zero (0.35 ns and 0.016 pF for HVINV_X1, 0.2 ns and 0.008 pF for HVHDR_X8, 0.35 ns and 0.03 pF for HVSWDRV). Only a run that includes tt_27 writes Verilog, and only for the cells it characterised, whose first line then names `vorsa char`. A run of other corners alone leaves the Verilog as it was and says so.

The characteriser is judged on four kit cells as well, one for each kind of circuit in the library. The table gives what each stands for.

| Kit cell         | Stands for                                                          |
|------------------|---------------------------------------------------------------------|
| `sg13g2_inv_1`   | an edge through one device each way, as in every inverter and buffer |
| `sg13g2_nand3_1` | the deepest NMOS stack (three in series), and `sg13g2_nand2_1`       |
| `sg13g2_nor3_1`  | the deepest PMOS stack (three in series), and `sg13g2_nor2_1`        |
| `sg13g2_dfrbpq_1` | a flip-flop with an active-low clear, as HVRETDFF_X1 will be (section 6.1) |

`sg13g2_inv_4`, `sg13g2_nand2_1` and `sg13g2_nor2_1` were listed until 2026-12-20 and passed, and were then left out to keep the kit cells within their budget, since they are a wider inverter and shallower forms of the same stacks. `signoff/kitref.toml` lists the cells at the kit's typical conditions (tt, 1.20 V, 25 C) with `parasitics = "c"`, and `vorsa char --kit-cells` characterises them. signoff's `reference` check holds the median error against the kit's tables to 10 %, and its `arcs` check re-simulates the tables at grid points and at one point between them for each arc.

With the five cells then listed and `sg13g2_nor3_1` characterised on the kit's own 7 by 7 index, `signoff run signoff/kitref.toml` failed 3 of its 147 arcs items, each a falling output of `sg13g2_nor2_1` or `sg13g2_nand3_1` at 0.95 ns input slew and 12.2 fF, where the table read 7 to 10 % fast. The kit's first load step (1 to 23.4 fF) is too long there, because at slow input slews the delay bends sharply at light loads. The characteriser therefore adds geometric entries wherever the index rule above is broken. The kit's load step from 1 to 23.4 fF is cut into five steps of 1.88, the slew index gains 0.0424 ns, and each table is 8 by 11 and keeps every kit entry. signoff's `reference` check takes such a table and reads the kit's tables at the added entries by interpolation.

On 2026-12-20 `vorsa char --kit-cells` (1162 ngspice runs on the three cells), then `signoff run signoff/kitref.toml`, ended SIGNOFF PASS. All 77 arcs items passed. The largest error, 3.8 %, is a slew of `sg13g2_nor3_1` rising from A, which the table takes from the deck because it is slower there than the start from DC. The reference median was 4.07 % over 2464 entries, and `sg13g2_inv_1` lay furthest at 6.65 %. The run of the five cells before had every arcs item within 3.2 % and a median of 4.48 %. `.ci/run` prints the median of its own run.

HVHDR_X8 is characterised like any other cell, with three settings of its circuit table. VDDV is held by a source at VDD, where the Liberty `voltage_map` puts it, in the timing, energy and leakage runs, and at 0 V, as at turn-on, in two runs of its own that give G's capacitance. Each edge is followed by 3 ns (`settle_ns`), which is more than 5 RC of the gate line at every corner, because G's charge arrives through the resistor. GI is a passive output, whose load G charges through the resistor, so its `rise_power` does not subtract the load's C VDD^2. The Liberty gives the cell the coarse-grain switch form: `switch_cell_type`, `switch_pin` on G, and a `pg_pin` VDDV of type `internal_power` with `switch_function : "G"` and `pg_function : "VDD"`. OpenSTA and Yosys read it with no warning.

With VDDV at VDD no DC path through the header carries current, and its supplies only exchange the gate line's displacement charge. Its devices do hold a voltage (with G low the gate lies a full VDD below source and bulk, and with G high the rppd heads sit at VDD over its VSS body), but neither the gate oxide nor the field oxide under the resistor carries a DC current. Its leakage is therefore numerical residue under 1e-3 pW, and its rise and fall energy cancel. signoff compares both within a factor of 1.35 with no absolute floor, so those items stand on `signoff/pending` as `tool:` rows, and `tests/test_header_liberty.py` stands in for them. The header's off current into a collapsed rail is the leakage of section 8.

The table gives the run counts of `vorsa char` and their times under `taskset -c 0,1` on this machine, to budget later cells against the specification's 10 minutes for both corners of the library on 2 cores.

| Run                               | ngspice runs | Time on 2 cores |
|-----------------------------------|--------------|-----------------|
| `vorsa char --corner tt_27 --corner ss_125` (HVINV_X1, 2026-12-19) | 102 | 39 s |
| `make char` in a clean-clone `.ci/run` (HVINV_X1 on 9 by 8 and HVHDR_X8 on 7 by 7, extraction included, 2026-12-20) | 252 | 82 s |
| `make char` in a clean-clone `.ci/run` (HVSWDRV added on 9 by 8, extraction included, 2026-12-20) | 836 | 455 s |
| `vorsa char --kit-cells` in the same run (three kit cells on 8 by 11, 528 of the runs second starts, extraction included) | 1162 | 228 s |
| `vorsa char --kit-cells` in a clean-clone `.ci/run` (three combinational kit cells, then `sg13g2_dfrbpq_1` in a pool of its own, extraction included, 2026-12-20) | 1162 and 633 | 221 s and 463 s |
| `vorsa char --kit-cells` with `sg13g2_dfrbpq_1` added (its 633 runs in section 6.1, under `taskset -c 4,5`, 2026-12-20) | 1795 | 643 s |
| `make char` and `vorsa char --kit-cells` in a clean-clone `.ci/run` (HVRETDFF_X1 added, extracted and well-checked but not characterised, 2026-12-20) | 836, and 1162 and 633 | 408 s, and 250 s and 497 s |

signoff compares capacitance, leakage and energy only within a factor of 1.35, so the project compares each with a second source at one point, in `tests/test_char_second.py`. Each test prints its figures, and the table gives the lines that `python3 -m pytest -q -rP tests/test_char_second.py` printed on 2026-12-20 for HVINV_X1 at tt_27, on the Liberty of that day's `make char`.

| Figure                                   | Liberty         | Second source   | Second source is                                   | Bound |
|------------------------------------------|-----------------|-----------------|----------------------------------------------------|-------|
| capacitance of A                         | 5.662 fF        | 5.661 fF        | AC runs over A's bias, integrated over the swing   | 1 %   |
| leakage with A = 0                       | 0.4522 pW       | 0.4522 pW       | a DC run of the bare off NMOS                      | 1 %   |
| Y rising at 0.02 ns and 0.2 pF, with the load's C V^2 | 2.230 pJ | 2.186 pJ   | (C_load + extracted wiring on Y) VDD^2             | 4 %   |
| rise_power and fall_power at that point  | 0.0520, -0.0083 pJ | 0.0522, -0.0078 pJ | the change of charge on Y and VDD, from AC runs | 5 % of V Q_Y |

The last bound is 2.2 fJ against a rise_power of 52 fJ, so a zeroed, halved or doubled rise_power or fall_power fails it (`test_scaled_energy_refused`), and swapped edges fail the last two rows. The third row alone could not see a zeroed rise_power, because 4 % of the switched energy is 87 fJ. Figures of HVINV_X1 beside the kit's inverter are in the HVINV_X1 datasheet, sections 4 to 7.

### 6.1 Flip-flops

A cell with state is characterised from a description of its state element: the clock pin and its storing edge, the next-state function, and each asynchronous pin with its active level and the state that it forces. A library cell gives them in its circuit table (`clocked_on`, `next_state`, `clear`, `preset`, written as in a Liberty `ff` group, and `constraint_slews`), and a kit cell in the `ff` group of the kit's Liberty, whose tables are not read. `vorsa/char/seq.py` takes a flip-flop with one clock, one data pin stored as it is, and asynchronous pins that each force one state. Any other cell with state (a latch, a scan flip-flop, a clear beside a preset) is refused with its name and the reason.

One delay deck for each table point moves the clock and each asynchronous pin at the table's slew into the table's load. Every edge that changes the output starts from the state that makes it change: the deck clocks a 1 in and then a 0, and asserts the clear once from each level of CLK and D, each time after a 1 was clocked in. The clear's table takes the slowest of the four, because signoff simulates the slowest side state. CLK high with D low was the slowest, 16 to 18 % slower than CLK low, in three decks from the fastest to the slowest table point on 2026-12-20. Edges that leave the output alone move at the table's slew in the decks of the first load, which give the input capacitance and the energy of each input pin, and with a 0.25 ns ramp and 0.5 ns of quiet time in the other decks. The table gives the tables and how each is found.

| Table                                           | Liberty                                           | Found by            |
|-------------------------------------------------|---------------------------------------------------|---------------------|
| CLK to Q, delay and slew of both edges          | `rising_edge`, `non_unate`                         | delay deck          |
| RESET_B to Q, delay and slew                    | `clear`, `positive_unate`, `cell_fall`             | delay deck          |
| Setup and hold of D, rising and falling         | `setup_rising`, `hold_rising`                      | search              |
| Recovery and removal of RESET_B                 | `recovery_rising`, `removal_rising`                | search              |
| Pulse width of CLK high and low, RESET_B low    | `min_pulse_width`                                  | search              |
| Energy of Q's edges                             | `internal_power` of Q, related to CLK and RESET_B  | delay deck          |
| Energy of inputs that leave Q alone             | `internal_power` of each input, by slew            | delay deck          |
| Leakage of each input and stored state          | `leakage_power` with Q in its `when`               | DC operating point  |

A constraint passes where the output reaches its new state (50 % of VDD) no later than 10 % past its unhindered delay and is still there at the end of the run. The unhindered delay is taken from the same edge in one run for each row of a table (each entry of a pulse width table) with 1 ns plus a ramp to spare. Removal passes where the output keeps its cleared state (below 50 %) to the end of the run. The Liberty header states the rule in its `comment`. Each search starts from the neighbouring entry's result, moved on by the slope of the last two, brackets the value with steps that double, and then takes 2 steps of regula falsi (the Illinois form). It returns the least value that passed. A search whose outcome does not change across its bracket fails, naming the table point. Search runs take a time step of 10 ps, because they only ask whether the output has crossed its threshold by a deadline.

A leakage deck loads the state through the clock, holds the inputs for 10 ns and prints every inner node. A DC operating point at ngspice's default gmin then starts from those voltages (`.nodeset`). A transient alone does not serve, because a node between two off devices settles slowly. In a first trial of `sg13g2_dfrbpq_1` such a node still lay 99 mV below ground 100 ns after RESET_B fell, and the transient read 858 pW in a state whose DC leakage is 395 pW.

ngspice stopped a trial deck with a time step too small where a corner of a PWL source lay halfway between two time steps. Every corner of the flip-flop decks therefore lies on a fifth of the deck's time step.

`sg13g2_dfrbpq_1` stands in the kit-cell configuration for HVRETDFF_X1. Its delay tables lie on the kit's index refined by the rule above (8 by 11), and its constraint and pulse width tables on the kit's constraint index (0.0186, 0.51636, 1.263 and 2.5074 ns on both axes), with 1 fF on Q. The table gives the ngspice runs of each table kind that `vorsa char --kit-cells` printed on 2026-12-20.

| Table kind | Delay | Setup | Hold | Recovery | Removal | Pulse width | Leakage | Total |
|------------|-------|-------|------|----------|---------|-------------|---------|-------|
| Runs       | 88    | 155   | 146  | 79       | 71      | 70          | 24      | 633   |

`vorsa char --kit-cells` characterises the flip-flop in a pool of its own after the three combinational cells, and prints each part's time. In the clean-clone `.ci/run` under `taskset -c 0,1` on 2026-12-20 the combinational cells took 221 s for 1162 runs and the flip-flop 463 s for 633, past its budget of 5 minutes, which `signoff/pending` records. `signoff run signoff/kitref.toml` on that Liberty ended SIGNOFF PASS. All 109 arcs items passed, and the flip-flop's largest delay or slew error was 0.83 % (CLK to Q rising, between entries). Each of its setup, hold, recovery, removal and pulse width items worked at its table value and was disturbed 30 % short of it. The reference median was 3.44 % over 2992 entries, 1.34 % over the flip-flop's 528. signoff compares the constraint tables with the kit's apart and does not judge them, and their median error was 29.2 % over 108 entries, since the kit's pass criterion is not the one above.

The second sources of the flip-flop are in `tests/test_char_seq_second.py`, and the table gives the lines that `python3 -m pytest -q -rP tests/test_char_seq_second.py` printed on 2026-12-20 on the Liberty of that run.

| Figure                                 | Liberty   | Second source | Second source is                                       | Bound |
|----------------------------------------|-----------|---------------|--------------------------------------------------------|-------|
| capacitance of CLK                     | 3.347 fF  | 3.317 fF      | AC runs over CLK's bias, D low and RESET_B high         | 2 %   |
| leakage with `!CLK&!D&RESET_B&!Q`      | 424.73 pW | 424.73 pW     | a DC run of the devices with each node held at its rail, so only the off devices conduct | 1 %   |

## 7. Routed block

`vorsa block -o build/block` places and routes a chain of the row cells in OpenROAD, so that signoff's `routed` check judges every row cell in a real block. vorsa writes the structural netlist (`work/netlist.v`, ten stages between pins A and Y unless `--stages N` says otherwise, taking the row cells in turn) and the Tcl script (`work/block.tcl`). The script reads the kit's technology LEF from `$PDK_ROOT`, the site LEF and the cell LEFs, sets the template's values and sources the platform files that the table lists.

| File in `platform/` | Holds                                                              |
|---------------------|--------------------------------------------------------------------|
| `config.tcl`        | ring, stripe, track layer and signal pin settings                   |
| `floorplan.tcl`     | die and core on whole sites and rows, with room for the ring        |
| `tracks.tcl`        | tracks on Metal1 to Metal5 at x = 0.24 + 0.48 k and y = 0.21 + 0.42 k um, which meet the cells' pin tracks |
| `tapcell.tcl`       | HVTAP at both ends of each row and at the LU.a distance (20 um)     |
| `pdn.tcl`           | VDD and VSS: Metal1 followpins on the rails, Metal4 stripes, a Metal4 and Metal5 ring with Metal5 pins |
| `track_vias.tcl`    | the VDDR track of each retention cell joined to VDD by Via3 arrays where the VDD stripes cross it |

The stripes join the rails of every row, because without them each rail extracts as a net of its own and LVS of the block fails. After detailed placement every gap is filled with HVTAP, since a gap of two sites leaves the NWells on either side 0.36 um apart against the 0.62 um of NW.b. HVTAP stands in for HVFILL_1 and HVFILL_4 until they are built. OpenROAD runs with one seed (`-or_seed 1`) and as many threads as `nproc` gives. klayout.db then streams the DEF with the cells' GDS into `BLOCK.gds` through the kit's `sg13g2.map`, which puts the pin labels on the text layers of their metals.

The table gives the files that a run leaves in the output folder.

| File         | Holds                                                          |
|--------------|----------------------------------------------------------------|
| `BLOCK.odb`  | the routed database, which signoff's `routed` check reads       |
| `BLOCK.def`  | the routed DEF                                                 |
| `BLOCK.v`    | the gate-level netlist that OpenROAD writes                    |
| `BLOCK.gds`  | the block with the cells' GDS and the pin labels                |
| `run.json`   | instances of each cell, rows, sites, threads, seed and seconds |
| `work/`      | the script, the netlist, OpenROAD's log, the routing report and OpenROAD's own ODB, DEF and netlist |

A failed OpenROAD step stops the command with the step's name and the last 15 lines of `work/openroad.log`. Detailed routing that leaves a violation is an error, and so is a DEF that is cut short or places a cell that no GDS holds, because KLayout would otherwise write the block with an empty cell in its place. OpenROAD writes its ODB, DEF and netlist into `work/`, where they stay for inspection when a step fails. The products are copied from there, or streamed, beside their targets and renamed only when the whole run succeeds, so a failed run leaves no part of an ODB or GDS in the output folder and keeps the earlier block.

The chain net drives every input of a stage. The first output of a stage that has an input, in the pin order of its LEF, carries the chain on, and that of the last such stage drives Y. Every further output, and every output of a cell without an input (a tie cell), is led to a block output pin of its own, named after its instance and pin (`u2_ACK`). A cell without an output leaves the chain net as it was. vorsa refuses a cell with an inout signal pin or with a pin name that Verilog cannot take unescaped (`D[0]`), and a library in which no cell has both an input and an output, because nothing could then carry A to Y.

HVHDR_X8 enters the chain from G to GI, and its VDDV pin is left open in this block, because the block has no switched rail. The macro joins it to the switched grid. HVSWDRV enters it from EN and FB, both on the chain net, to G, and its ACK is led to a block pin. HVRETDFF_X1 enters it from D, CK, SAVE and RESTORE, all on the chain net, to Q, so its logic does nothing useful here, but its layout and its supplies are those of any block.

The block has one always-on domain, so each retention cell's VDDR track is joined to VDD. pdngen puts no via onto a power pin inside a core cell, so after placement `track_vias.tcl` connects every power pin other than VDD and VSS that has a Metal3 shape (read from the cell LEFs) to VDD in the database, and draws a Via3 array of the kit's via rule wherever a VDD stripe on Metal4 crosses such a track, as VDD special wiring, so the DEF and the streamed GDS carry it. The Metal4 stripes lie 19.2 um apart, so a VDD stripe crosses every retention cell, and a cell that no stripe crosses with room for one cut stops the run. A cell whose circuit table has a backup supply but whose LEF has no Metal3 power pin for it stops the run too. Without the vias the streamed block's VDDR islands extract as nets of their own and LVS fails. The cell LEFs list the Via1 and Via2 cuts as obstructions, because the router otherwise put its own Via1 on RESTORE's Metal2 within V1.b of the cell's.

On 2026-12-20 `vorsa block -o build/block` placed 296 instances (3 HVHDR_X8, 3 HVINV_X1, 2 HVRETDFF_X1, 2 HVSWDRV and 286 HVTAP) on 6 rows of 93 sites in 8.2 s on 6 threads, and joined the two VDDR tracks to VDD by four Via3 arrays. `signoff run signoff/vorsa.toml --only routed` passed on it: DRC clean, LVS matched, and all five cells placed as now drawn. `tests/test_block.py` compares the cell count with one worked out from the floorplan, in which HVTAP fills every site of every row that the chain leaves. The block's timing, antennas and density are not checked, by signoff or by the project.

## 8. Domain specification

`signoff/pgdom.toml` judges the rows of the specification's `pgdom.limits.toml` on the extracted cells. It holds HVHDR_X8 as a row cell (drc, lvs, pex with wire resistance, and lef) and the bench `benches/header_dc.sp`, a plain ngspice deck with three copies of the header in one operating point. The table gives its figures.

| Figure    | Condition                                           |
|-----------|-----------------------------------------------------|
| `ron_ohm` | G at 0 V, VDDV held 0.1 V below VDD; 0.1 V over the VDDV current |
| `leak_pa` | G at VDD, VDDV held at 0 V; the current into VDDV   |
| `rg_kohm` | GI held at 0 V, G 0.1 V above it; the resistor near zero bias |

signoff runs the bench at tt_27, ss_125 and ff_m40 and at each temperature that a row names. The table gives the figures of `signoff run signoff/pgdom.toml` on 2026-12-20, against the specification's limits.

| Row            | Limit             | Least   | Greatest | Nearest the limit at |
|----------------|-------------------|---------|----------|----------------------|
| `hdr_ron_typ`  | at most 220 ohm   | 126.1   | 175.7    | tt_27, 150 C         |
| `hdr_ron`      | at most 300 ohm   | 93.9    | 242.2    | ss_125, 150 C        |
| `hdr_leak_m40` | at most 150 pA    | 0.049   | 17.5     | ff_m40, -40 C        |
| `hdr_leak_27`  | at most 400 pA    | 0.63    | 62.4     | ff_m40, 27 C         |
| `hdr_leak_125` | at most 12000 pA  | 627     | 5847     | ff_m40, 125 C        |
| `hdr_leak_150` | at most 35000 pA  | 2620    | 18140    | ff_m40, 150 C        |
| `hdr_gate_res` | 3 to 10 kohm      | 4.49    | 5.60     | ff_m40               |

At tt_27 and 27 C the on-resistance is 142.75 ohm, the off leakage 4.8 pA and the gate resistance 5.01 kohm. The worst leakage, 18.1 nA, is at ff_m40 and 150 C.

The eight rows of the macro stand on `signoff/pending` as `pgdom:spec:ROW` until the macro and its benches are built, so the run ends SIGNOFF OPEN.

`signoff/hdr_min.toml` judges the variant HVHDR_X8_MIN in the same way (drc, lvs, pex with wire resistance, lef and the header rows). The variant has no locked limits, so the configuration holds the corners and the seven header rows of `pgdom.limits.toml` with the variant's name, and `tests/test_header_min.py` holds the two equal. Its deck is `benches/header_dc.sp` with the variant's name in each instance, written by `make variants` into `build/variants/header_dc.sp`. `signoff run signoff/hdr_min.toml` ended SIGNOFF PASS on 2026-12-20. The model's channel does not see the contact distance, so the variant's on-resistance differs from HVHDR_X8's only by its wiring, which is 0.116 ohm lower at every corner. Its gate resistance is 0.22 ohm higher, from the wires at the resistor's heads, and its off leakage is up to 0.12 % lower, from the smaller drain junction.

signoff re-simulates none of the bench figures, and it compares G's capacitance and the header's energy only within a factor of 1.35, so `tests/test_header_second.py` and `tests/test_header_liberty.py` compare each at tt_27 and 27 C with a second source. The table gives the figures of the build of 2026-12-20 (`make`, then the two test files).

| Figure                          | Bench or Liberty | Second source | Second source is                                              | Bound |
|---------------------------------|------------------|---------------|---------------------------------------------------------------|-------|
| `ron_ohm`                       | 142.75 ohm       | 141.01 ohm    | a DC run of one bare 2.0/0.40 um finger, divided by 16        | 2 %   |
| `ron_ohm` less the channel      | 1.740 ohm        | 1.788 ohm     | squares and cuts counted from the layout, with the sheet and cut resistances of the SG13G2 Process Specification (sections 2.13 and 2.14) | 10 % |
| `rg_kohm`                       | 5.012 kohm       | 5.000 kohm    | 260 l / (w + 0.012) + 70 / w on the extracted w and l         | 1 %   |
| `rg_kohm`                       | 5.012 kohm       | 5.012 kohm    | the network of rppd and wire resistors that `vorsa/method.py` reads from the extracted netlist | 0.1 % |
| `leak_pa`                       | 4.817 pA         | 4.767 pA      | a DC run of the bare 32 um device with its drain at 0 V       | 5 %   |
| G's capacitance, VDDV at 0 V    | 36.84 fF         | 36.84 fF      | AC runs over G's bias, integrated over the swing               | 1 %   |
| G's capacitance, VDDV at 0 V    | 36.84 fF         | 67.05 fF      | gate area (12.8 um2) times the oxide capacitance, plus overlap | ratio 0.45 to 0.85 |
| `rise_power` at 0.02 ns, 1 fF   | -0.4546 pJ       | -0.4546 pJ    | minus VDD times the charge that G couples into VDD and VDDV, from AC runs | 1 % |

The channel alone is `header_dc` run by the test on the capacitance-only netlist in `build/extracted` (141.01 ohm). The hand count takes the 16 fingers as carrying equal currents and weights each part by the square of the share of current that it carries. Its parts are the 85 contacts at 17 ohm (0.823 ohm), the VDD rail (0.328 ohm), the VDDV spine (0.288 ohm), the 32 Via1 at 9 ohm (0.281 ohm), the source straps (0.054 ohm) and the drain teeth (0.013 ohm), and Magic's network of the drawn shapes reads 2.7 % under it. The bare finger reads 1.2 % under `ron_ohm`, which is the wiring. The formula reads 0.25 % under `rg_kohm`, because the wires add 30 ohm at the resistor's heads and the model then leaves out 18 ohm of head contacts, and a network that kept those contacts or left out the wires misses the bench by more than 0.1 %.

G's capacitance is 0.55 of the oxide estimate, because with VDDV at 0 V the channel is pinched off at the drain, so about two thirds of the gate area is seen, and the channel is cut off over the top |Vt| of the swing. A doubled or a halved figure fails each row. The 48 fF that the plan quotes for G came from a bare device with the kit's pre-layout default, and the extracted cell reads 36.84 fF.

### 8.1 Column bench

`benches/column_on.sp` turns on two columns of 24 HVSWDRV and HVHDR_X8 pairs, each on its own VDD source and with 5 pF on its VDDV, which starts at 0 V (`.ic` without `uic`, so the operating point holds the rest of the circuit). In the staged column each ACK drives the next EN and each FB sits on its own finger's GI. In the unstaged column every EN rises with the bench's EN. Every node of the 24 unstaged pairs moves with the others, so they are one pair of multiplicity 24 (`m=24`), which ngspice expands into 24 pairs in parallel and runs in half the time. At tt_27, 24 separate pairs gave a peak ratio of 0.1401 against 0.1405 with `m=24`, and the same GI fall and stage delays to 0.2 %. The run lasts 50 ns at a largest step of 50 ps, and only EN, GI, ACK, VDDV and the two supply currents are written. `benches/column_on.py`, the bench's `post` script, reads them and always prints the figures below, so a broken chain fails by value and never voids the run. A missing vector or a garbled file is an error.

| Figure           | Definition                                                                      |
|------------------|---------------------------------------------------------------------------------|
| `vddv_start_v`   | staged VDDV when EN crosses half of VDD                                          |
| `peak_ratio`     | greatest current from the staged column's VDD source over the unstaged one's, after EN rises |
| `gi_fall_min_ns` | least 90 to 10 % fall of GI over the staged fingers that fell; a GI that stops short of 10 % has not fallen, and 0 when none fell |
| `fingers_fell`   | staged fingers whose GI fell                                                     |
| `stage_min_ns`   | least time from a stage's EN rising to its ACK rising, over the stages that completed, or the window's end when none did |
| `stages_done`    | stages whose ACK rose, in order                                                  |
| `t_ack_ns`       | EN rising to the last ACK rising, or to the window's end when it never rises     |

Finger 12's G reaches its finger through a 1 mohm link, which `make benches` replaces in `build/benches/column_3k.sp` by 3 kohm with G tied to GI, the 3 kohm lower limit of `hdr_gate_res`. That bench is the healthy control of design review finding 17, judged by the stretch row `col_gi_fall_3k` at tt_27 and ss_125, which prints and gates nothing. The other healthy control, the drawn resistor at its lowest value, is the ff_m40 corner with bcs resistors that `col_gi_fall` itself covers. `col_stage` is the project's own row, at least 0.5 ns, since shorter stages raise the staged inrush peak towards the unstaged one (finding 11). The table gives the figures of `signoff run signoff/pgdom.toml` in the clean-clone `.ci/run` of 2026-12-20.

| Corner | `vddv_start_v` | `peak_ratio` (at most 0.25) | `gi_fall_min_ns` (at least 0.35) | `stage_min_ns` (at least 0.5) | `t_ack_ns` | `col_gi_fall_3k` |
|--------|---------------:|----------------------------:|---------------------------------:|------------------------------:|-----------:|-----------------:|
| tt_27  | 4.7e-06        | 0.139                       | 0.522                            | 0.832                         | 22.5       | 0.416            |
| ss_125 | 1.7e-05        | 0.127                       | 0.569                            | 1.201                         | 32.7       | 0.440            |
| ff_m40 | -7.2e-06       | 0.156                       | 0.488                            | 0.618                         | 16.8       | not run          |

The 3 kohm control meets 0.35 ns by 0.066 ns at tt_27 and 0.090 ns at ss_125, and the drawn resistor at its lowest value by 0.138 ns at ff_m40. The 50 ps step reads the faster fall of the 3 kohm finger long: the same bench at 20 ps gave 0.405 and 0.433 ns, a margin of 0.055 ns at tt_27, while the intact column's figures moved by under 1 %. The least stage is the last one, whose ACK drives no next EN. The bridged fingers of the faults below fell in 0.075 to 0.22 ns.

The negative controls of finding 5 are `[[fault]]` entries of `pgdom.toml`. Each patch in `tests/faults/` adds to a copy of the bench a 1 mohm resistor from G to GI at finger 1, 12 or 24, which bridges that finger's gate resistor, and must make `col_gi_fall` fail. signoff refuses a fault that shorts two ports of a listed cell in its layout, but it takes one that ties them in a bench, because the cell's netlist is left as extracted. `make signoff` draws the staged and unstaged VDD currents and VDDV of the pgdom run at the three corners into `build/plots/column_on.png`.

signoff re-simulates none of these figures, so `tests/test_column_second.py` compares each kind once with a second source at tt_27, and `tests/test_column_post.py` tests the post script on made-up vectors. The table gives what `python3 -m pytest -q -rP tests/test_column_second.py` printed on 2026-12-20 on the pgdom run above.

| Figure           | Bench     | Second source | Second source is                                                          | Bound |
|------------------|-----------|---------------|---------------------------------------------------------------------------|-------|
| `peak_ratio`     | 0.1392    | 0.1392        | ngspice's own `meas ... min` of the two supply currents in the same run, at every corner | 1 % |
| `gi_fall_min_ns` | 0.522 ns  | 0.456 ns      | 2.2 times `rg_kohm` (5.012 kohm) times G's capacitance from the HVHDR_X8 Liberty (36.84 fF), plus the driver's fall_transition into that load (0.049 ns) | 20 % |
| `stage_min_ns`   | 0.832 ns  | 0.852 ns      | EN to G and FB to ACK of the HVSWDRV Liberty and G to GI of the HVHDR_X8 Liberty in turn, each at the slew the one before gives and the load the next takes, ACK unloaded as in the last stage | 15 % |

The hand value of the GI fall is 13 % under the bench, because the gate charge does not arrive through a single resistor into a lumped capacitance, and a factor of 2 either way fails the bound.

## 9. Packages

The plan's packages are served as named: click for the command line and klayout for layout. matplotlib (from PyPI) draws the column bench's plot. The plan names no Liberty package, so Liberty is written and read through liberty-parser (0.0.29 from PyPI), which is maintained and brings NumPy, SymPy and Lark. pytest runs the tests.
