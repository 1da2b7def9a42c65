# vorsa

vorsa builds a thick-oxide cell library and a power-gated 3.3 V macro on IHP SG13G2. Every device is an `sg13_hv_nmos` or `sg13_hv_pmos` (and from the header cells on, an `rppd`) from the kit under `$PDK_ROOT/ihp-sg13g2`. The cells sit on a row template of their own, `vorsa_hv`, which does not abut the kit's `CoreSite` rows.

## 1. Set-up

Two commands set up a fresh machine and run everything. Both install what they use first (`pip install -e .[test]`).

| Command      | Does                                                                  |
|--------------|-----------------------------------------------------------------------|
| `make`       | builds every cell (GDS, CDL, LEF, Verilog, Liberty stub) into `build/` |
| `make check` | runs the tests (`python3 -m pytest -q`) and `signoff run signoff/vorsa.toml` |

`make views` copies the built views over the committed ones in `lef/`, `cdl/`, `verilog/` and `lib/`, after a change that moves them. CI runs `.ci/run`, which calls `make` and `make check`, prints `signoff/pending` and the time of each stage.

The tools below must be on the machine. They are not installed by the project.

| Tool              | Used for                                                        |
|-------------------|-----------------------------------------------------------------|
| `signoff`         | sign-off of every cell (DRC, LVS, extraction, LEF, Liberty, logic) |
| `magic`           | the kit's device generators for `sg13_hv_nmos` and `sg13_hv_pmos` |
| KLayout (`klayout.db`) | placement, wiring and the template layers of each cell      |
| `netgen`, `ngspice` | called by `signoff`                                           |

## 2. Sign-off

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, a row each with its reason, and the library is not signed off. The pending list also holds the project's own rows (`unbuilt:...`) for every cell, specification row, fault and study not built yet. No release is cut while it holds a row.

The specification's limits are in `signoff/vorsa.limits.toml` and `signoff/pgdom.limits.toml`, copies of the locked files that `signoff run` compares with the lock.

## 3. Commands

The command line is `vorsa` (or `python3 -m vorsa`).

| Command                  | Does                                                           |
|--------------------------|----------------------------------------------------------------|
| `vorsa template show`    | prints the row template from `template/hv.toml`                 |
| `vorsa cell NAME ...`    | builds the named cells and the Liberty stubs into `build/`     |

Bad input (an unknown cell, a missing or garbled template, a missing kit file, no `magic` on the path, a kit other than `ihp-sg13g2`) gives one line on stderr and exit code 1. A file-system error (a build folder that cannot be made, a plain file where a folder should be, an output path that is a folder) does the same and names the path. Every output of a run is written to a temporary file beside its target, and the files are renamed into place only when the whole run has succeeded, so a failed run leaves earlier results as they were.

## 4. Cells

Each cell is built in three steps. Python writes a Tcl script that calls Magic's generators for the devices (vias off, gate contact on the side facing the other device) and runs Magic in batch. klayout.db places the devices on the template and draws the rails, ties, wells, implants, ThickGateOx, DigiBnd, wiring and pin labels. The LEF is read back from that GDS, and the CDL, Verilog and Liberty stub are written from the cell's circuit table in `vorsa/cells/`, which the layout code does not read. LVS therefore holds the drawn wiring to the intended circuit.

Before a cell is written, the generator checks that every signal pin takes a Via1 on a Metal2 track (site centres) with the kit's enclosure (V1.c on two sides, the endcap V1.c1 on the others), and that no wire but a rail comes within half of its layer's space (M1.b, M2.b, M3.b) of a side edge, so any two cells abut without a metal space fault. The cells built so far are listed below. The area is signoff's `CELL.area_um2`, read from `signoff run signoff/vorsa.toml` on 2026-12-19, and the kit's figure is the area of its `sg13g2_stdcell` LEF.

| Cell       | Function                              | Sites | Area (um2) | Kit cell, area (um2)       |
|------------|---------------------------------------|-------|------------|----------------------------|
| HVINV_X1   | inverter, NMOS 1.0/0.45 um, PMOS 2.0/0.40 um | 3 | 9.6768 | `sg13g2_inv_1`, 5.44 (1.2 V thin oxide) |
| HVTAP      | well and substrate tie, row end cap    | 1     | 3.2256     | none                       |

HVINV_X1 is as wide as the kit's inverter (3 sites) and 1.78 times its area, which is the ratio of the row heights (16 tracks against the kit's 9). Its gate sits 20 nm left of the middle track, so that the Y strap clears the NMOS gate contact by M1.b and still holds a Via1 on the last track. The Y strap ends at that Via1's enclosure (1.305 um), which keeps the part of Y over the PMOS drain, wider than 0.30 um, 0.225 um from the next cell's metal against the 0.22 um of M1.e.

## 5. Template

`template/hv.toml` holds the template, and every generator, the LEF writer and the tests read it. Rows are 16 tracks of 0.42 um (6.72 um), sites are 0.48 um wide, and the rails are Metal1, 0.44 um wide. Every cell ties NWell to its top rail and the substrate to VSS, and its NWell, pSD, ThickGateOx and DigiBnd run over the whole width, so any two cells abut in any flip. `vorsa/bands.py` derives the band of each device type from the kit's layout rules, and a test holds the template and every circuit table to those bands.

Layer numbers are read from the kit's KLayout layer properties (`sg13g2.lyp`), because the kit's stream map `sg13g2.map` lists only the metals. The rule values that the generators use are in `vorsa/tech.py` under the kit's rule names, and a test compares them with the kit's rule table where it lists them.

## 6. Packages

The plan's packages are served as named: click for the command line and klayout for layout. pytest runs the tests.
